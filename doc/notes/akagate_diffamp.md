# akagate_diffamp design notes

## Open-loop gain

The first attempt was a plain PMOS-input Miller two-stage op-amp. It gave a difference-stage gain of 3.92 instead of 4.000 at tt, a 2 % error. The noise gain of 11 asks for an open-loop gain above about 3700 to stay within 0.3 %, and the two-stage reached about 550. The sg13_lv NMOS has an intrinsic gain of only 30 to 50 at these currents, even at L = 16 um, so the simple mirror limits the first stage to about 45. The 100 kohm load and the network also hold the output stage near 17. A wide-swing NMOS cascode on the mirror raised the gain to about 2800, but the cascode left too little headroom under the second-stage gate at the fast corner, and the error stayed between 0.4 % and 1 %.

The fix is a third stage. A 2 uA NMOS stage with a PMOS mirror gives a non-inverting gain of about 70 between the first stage and the output NMOS. Two Miller capacitors (nested Miller) compensate it. The gain error is now below 0.06 % at every corner.

## Feedback pole of the network

Using rppd units 2 um wide, the distributed capacitance of R4 (480 kohm) put a pole in the feedback factor near 650 kHz, and the phase margin was 50 degrees at slow. At a fixed resistance the area of a unit scales with the square of its width, so the units were narrowed to 1 um (40 kohm, l = 154.5 um). This moved the pole to about 2 MHz. The outer Miller capacitor was also raised to 3 pF, and the margin is now 66 degrees or more.

## Two-stage comparison

The specification's topology names a plain two-stage difference stage, so the three-stage is a departure. The bench benches/diffamp_two_stage.sp measures the best two-stage found against akagate_diffamp in the same place. Every op-amp gets its own akagate_rnet, the 2 pF and 100 kohm load to REF, REF at VDD/2 through 100 ohm, and VBP from a bench current into a PMOS diode sized as in akagate_bias (6u/1u, 3 fingers). The current is the VBP current of akagate_bias alone at that corner, printed by benches/diffamp_vbp_current.sp (2.641 uA at tt, 1.237 uA at slow, 4.111 uA at fast). Ideal sources drive o1 and o2 at a common mode of 0.25 V and 0.8 V with a difference of -75 mV and +75 mV, which is the range of the buffers. The gain error is taken against 4.000 between these two levels. An ideal op-amp (gain 1e6) in the same network gives +0.100 % at every corner, and that part is included in every figure below. The phase margin comes from a Tian probe at the op-amp output at zero difference.

The two-stage variants share the pair (80u, 8 fingers), its tail (20u/1u from VBP), a PMOS current source from VBP driving OUT, an NMOS sink gated by the first stage, the PDB foot switch, and a Miller capacitor of 45 um by 45 um with a 5 um rppd zero resistor.

| Variant | Pair length | First-stage load | Output source, sink |
|---|---|---|---|
| plain | 4 um | NMOS mirror 20u/8u | 10 VBP units (60u/1u), 30u/2u |
| long | 8 um | NMOS mirror 40u/16u | 20 VBP units (120u/1u), 60u/2u |
| cascode | 8 um | wide-swing NMOS cascode mirror, 80u/8u under 80u/2u, cascode gate from a 2u/1u VBP copy into a 4u/8u NMOS diode | 20 VBP units (120u/1u), 60u/2u |

Gain error at a common mode of 0.25 V and 0.8 V, and the smaller phase margin of the two:

| Op-amp | tt | slow | fast |
|---|---|---|---|
| akagate_diffamp (three-stage) | +0.071 %, +0.069 %, 70.4 deg | +0.072 %, +0.072 %, 77.0 deg | +0.078 %, +0.058 %, 65.3 deg |
| plain two-stage | -1.488 %, -1.288 %, 72.3 deg | -1.479 %, -1.311 %, 78.5 deg | -1.780 %, -1.341 %, 67.5 deg |
| long two-stage | -1.076 %, -0.957 %, 61.4 deg | -0.971 %, -0.876 %, 69.8 deg | -1.275 %, -1.031 %, 55.3 deg |
| cascode two-stage | -0.196 %, -0.060 %, 63.1 deg | -0.127 %, -0.032 %, 71.3 deg | -0.518 %, -0.238 %, 57.1 deg |

The figures come from `make diffamp-two-stage`, which runs both decks with ngspice from build/diffamp/tt, build/diffamp/slow and build/diffamp/fast. Each directory holds the kit's .spiceinit and a diffamp_corner.inc with the libraries mos_tt, res_typ and cap_typ at 1.2 V and 27 C, mos_ss, res_wcs and cap_wcs at 1.08 V and -40 C, or mos_ff, res_bcs and cap_bcs at 1.32 V and 85 C. The target runs outside CI and feeds no row.

The cascode variant is the best two-stage found. Its sizes were picked from about 35 further sizings run by hand in temporary copies of the bench, most of them at all three corners, covering cascode bias diode widths of 1 um to 6 um, cascode and mirror widths of 20 um to 80 um, sinks of 15 um to 90 um width and 2 um to 4 um length, pair lengths of 4 um to 12 um and output sources of 10 to 30 VBP units. It stays within the 0.3 % of the open-loop gain section at tt and slow, and misses it at fast with -0.52 % at a 0.25 V common mode. There the sink gate has to sit above the cascode's saturation and below the level where the input pair leaves saturation at the low input common mode that a 0.25 V bridge gives, and the two limits nearly meet. A sink with a smaller W/L lifts the gate for the cascode but drives the pair out of saturation (-18 % at fast), and a lower cascode bias costs gain at tt and slow. The cascode variant also draws twice the output current of akagate_diffamp, and its margin at fast is 57.1 degrees against 65.3.
