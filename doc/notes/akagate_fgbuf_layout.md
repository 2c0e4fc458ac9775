# akagate_fgbuf layout

The input buffer is drawn by layout/akagate_fgbuf.tcl, a Magic script that places the kit's transistor and rppd generators and paints the capacitors, straps and tracks at fixed coordinates. `make layout` runs it in batch and writes build/gds/akagate_fgbuf.gds, and `make layout-png` renders doc/akagate_fgbuf_layout.png. The cell is 398 um by 372 um (148,351 um2, `signoff run signoff/akagate_fgbuf.toml`).

## Floorplan

The capacitor array fills the upper 250 um. Below it a channel of horizontal Metal4 tracks, one for each net, carries all wiring, and every device terminal reaches its track through a vertical Metal3 stub. The transistor row sits under the channel, with the second stage, its power-down foot and the balance switch at the left, then the mirror, the input pair, the tail and the two gate reset switches. The Miller capacitor, the zero resistor and the two mirror degeneration resistors lie below the second stage, and the twelve plate switches lie below the right half of the row. Each track runs only between its outermost stubs, so the first-stage nodes X and DIODE stay near 90 fF of wiring.

Every transistor has its own guard ring from the generator (substrate ties for NMOS, an n-well tie ring for PMOS), so every N+ area is within a few microns of a tie. The input pair's n-well is tied to CS, and every other PMOS well to VDD.

## Capacitor array

All five capacitors are built of one unit, a cap_cmim of 36.45 um by 36.45 um (about 2.0 pF), painted as the kit's generator paints it, because the generator clamps w and l at 30 um. The unit size keeps Cs within 0.01 % of the former 163.2 um single capacitor at tt, counting the perimeter term of the kit's model.

| Capacitor | Plates | Units | Value |
|---|---|---|---|
| Cs (XCS) | FGP, XS | 20 | 39.97 pF |
| Cb (XCBP) | FGP, REF | 10 | 19.99 pF |
| Ca (XCA) | FGN, XA | 12 | 23.98 pF |
| Cc (XCC) | FGN, XC | 8 | 15.99 pF |
| Cb (XCBN) | FGN, REF | 10 | 19.99 pF |
| Miller (XCM) | MIL, X | 3 of 26 um | 3.0 pF |

The 60 units form a 10 by 6 array at a pitch of 38.7 um. Each capacitor is point-symmetric about the array centre, so the centroids of all five coincide. Of the 28 units on the edge of the array, 14 belong to each gate, so both gates see the same fringe to the dummy band. Rows are listed from the top (S is Cs, P is Cb of FGP, A is Ca, C is Cc, N is Cb of FGN).

| Row | Columns 0 to 9 |
|---|---|
| 5 | P S A S C N S A S C |
| 4 | S A N S P P S N S A |
| 3 | P C S A N P A S C N |
| 2 | N C S A P N A S C P |
| 1 | A S N S P P S N A S |
| 0 | C S A S N C S A S P |

A band of dummy MIM, 4 um wide, surrounds the array on four sides. Its top and bottom plates are joined at the corners and tied to REF, so LVS drops it as a shorted device.

Each column carries four Metal4 plate straps (XS, XA, XC, REF) under the units and two TopMetal2 gate straps (FGP, FGN) over them. A unit connects to its bottom net by a Via4 onto one plate strap and to its gate by a TopVia2 onto one gate strap, so both gates have identical strap wiring. Below the dummy band the plate straps change to Metal3 and the gate straps drop to their tracks. The floating gates therefore stay on the top plates and TopMetal2, above the plate nets, and in the channel their tracks lie between the VSS and VDD tracks. The extracted wiring is 680 fF on FGP and 682 fF on FGN, of which 327 fF is between the two gates, where the gate straps cross units of the other gate.

## Input pair

MINP and MINN are one 22-finger device with a dummy finger at each end. The 20 inner fingers form ten drain-sharing pairs in the order A B B A B A A B B A (A is MINP, B is MINN), so the centroids of the two devices differ by a tenth of a pair pitch (0.68 um). MINP's gates are joined on the upper gate contacts and MINN's on the lower ones. The source bar runs along the middle of the device with a drain bar on each side of it, so each gate bar has the same distance to the metal of the other nets. The dummy gates are tied to CS.

## Phase margin

The row phase_margin_buffer is judged on the extracted cell by benches/buffer_loop.sp. The buffer under test and its twin are both the drawn cell, wired as in the amplifier (each takes Ca from its own output and Cc from the other's), with the kit rppd of R3, R4 and R5 and 60 fF of wire on each output. Tian probes at both outputs open A1's loop alone, in phase and in antiphase (`signoff sim signoff/akagate_fgbuf.toml buffer_loop --corner tt,slow,fast`).

| Corner | A1 alone | In phase | Antiphase | Row |
|---|---|---|---|---|
| tt | 94.8 deg | 65.8 deg | 71.9 deg | 65.8 deg |
| slow | 88.0 deg | 58.7 deg | 63.5 deg | 58.7 deg |
| fast | 94.2 deg | 61.6 deg | 71.0 deg | 61.6 deg |

The in-phase case, the buffers' common-mode loop, sets the row, with 3.7 deg to spare at slow. A first form of the bench held the buffer alone with OTHER tied to its output and the twin's Cc as 16 pF to AC ground. In common mode the twin's gate moves with this one, so that load does not exist together with that feedback, and the bench read 42.5 deg at slow. A Miller capacitor of 4.92 pF met it, but slowed the slow wake by about 1 us. The Miller capacitor stays at 3.0 pF, in three units that fit below the second stage. A larger one, or a longer zero resistor, does not fit there without a new floorplan.

## Problems met

- The kit's MOS generator draws Via1 and Metal2 on every source and drain stripe by default. The script's own Metal2 bars then shorted sources to drains, so the devices are generated with viasrc, viadrn and viagate set to 0.
- The lower gate contacts of the 0.13 um devices are 0.26 um by 0.16 um of Metal1, below the minimum area (M1.d), so both rows of gate contacts get a Metal1 bar.
- The generator's gate contacts are 0.2 um tall, which leaves Via1 without its enclosure (V1.c, V1.c1). Each gate via gets a Metal1 patch 0.22 um tall.
- Magic writes rppd without EXTBlock (111/0), so LVS saw no resistor. scripts/extblock.py adds the layer over the poly of each resistor, grown by 0.18 um as in the kit's Magic output rules.
- The script checks its own Metal3 stubs for clashes between nets before saving, and the Makefile stops when it reports one.
