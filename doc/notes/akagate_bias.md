# akagate_bias design notes

akagate_bias holds a beta-multiplier reference (rppd R1), its start-up injector, the VBP line for the amplifiers' tails and sources, the vfg driver with its boost, the ready timer and a supply detector that holds the timer until VDD is up. Power-down blocks every branch at the top and clamps every gate line.

## Start-up

The injector is a weak PMOS (0.15/2) that feeds NG while a sensing node XB is low. XB is pulled up by a PMOS copy of the reference (MP3, four units of PG) and pulled down by a stack of four 0.15/20 NMOS gated by PDB, about 0.3 uA at every corner. The pull-down does not depend on the reference, so XB stays low until the reference runs, and then rises to within about 7 mV of VDD, which turns the injector off. An NMOS pull-down gated by NG was tried first. At slow its own injection made it outrun the PMOS copy, and the reference latched in a wrong state (NG at 0.45 V instead of 0.31 V). A stronger injector (0.5/0.5) had the same effect. A weaker pull-down, gated by NG again, read "running" in the leakage state of a slow VDD ramp, where the PMOS copy already outweighed it, and the reference never started.

The start-up bench judges the VBP current against a bench copy of the beta-multiplier core (benches/bias_replica.inc), put into its running state by nodesets, so that a reference that settles in a wrong state cannot pass. It also requires the injector to be off. A stuck injector (2u/0.13u with a 2u pull-down stack, the planted fault stuck_injector) settles 86 % high with the injector gate 0.35 V below VDD, and never enters the 10 % window.

## vfg level

Each floating gate settles at vfg + kcm (Vplate - REF) after release, with kcm about 0.665. REF is half the supply, so the lowest gate, at 0.25 V common mode, moves with the supply by kcm. vfg is therefore taken from REF: VR = 0.64 REF from an rppd divider (RTOP 554 um, RBOT 984 um, 0.5 um wide, about 0.8 Mohm), which MDS opens in power-down. The lowest gate then sits near 0.15 V at every supply, 0.154 V to 0.158 V at the fast corner and at 1.08 V and 85 C on both process corners (gain_cm bench, row gate_floor).

Sweeps of a forced VR on the whole amplifier (gain_cm bench at 0.25 V and 0.8 V common mode, five corner crossings) gave the window. Its floor is set by temperature more than by process. At 85 C the gain comes within 0.02 dB of its best once the lowest gate is above about 0.15 V (ff, 1.08 V and 1.32 V) or 0.1 V (ss, 1.08 V), while at -40 C a gate near 0 V still gives full gain. At 0.8 V common mode the gain moved by under 0.2 dB up to a vfg of 0.55 V, with the gates near 0.7 V, at every crossing, so the upper end of the window is far off. A gate near 0.155 V at every corner meets the floor with the least margin at ff and 85 C, where the gain is 25.915 dB to 25.92 dB against a best of 25.937 dB. A temperature term that raised vfg when hot would add margin there, but it is not needed for any row and is not built.

The first cut took vfg from a replica gate-source voltage (VDD - 1.55 abs(Vgs)). It rose with VDD by 1 V/V rather than by kcm/2, and at ss, 1.08 V, 85 C it gave 0.197 V, a gate at -4.9 mV and 24.585 dB of gain at 0.25 V common mode (`signoff sim signoff/akagate.toml gain_cm --corner slow --at temp=85 --at vcm=0.25` on that netlist).

## vfg driver and boost

The driver is a symmetrical OTA (MI1 to MI8) driving a PMOS pass device, with a sink MNS from NG and Miller compensation (RZ, CC). It senses its own output VFGD, and a 1 kohm rppd (RISO) isolates it from the VFG port, which carries about 260 pF of gates while reset is held. The port follows VFGD with a time constant of about 0.26 us, common to all four gates, and each gate follows the port through its 4 um reset switch in about 60 ns.

While reset is held, BOOST (the gate-reset phase) adds a 90 um sink (MNSB) and a 16 um tail (MTB). Both boost devices stay wired at their drains and are switched at their gates: MGS1 and MGT1 connect them to NG and PG, and MGS2 and MGT2 hold them off. The first cut switched their drains, so that the large drain-gate capacitances pulled charge out of NG and PG at the release and the bias current fell 28 % for over a microsecond at tt (wake bench, bias_kick_pct 28.8 % at tt and 16.6 % at slow on that netlist). With gate switching the bias current stays within 0.7 % at tt and 2.0 % at slow from 100 ns after the release (row bias_release_kick). The switch edges of the release itself couple into VBP for about 50 ns.

Ending the boost earlier, at a lower threshold of the ready ramp, was tried and not kept. Without the sink boost the pass device's current charges the 260 pF of gates upward until the slow unboosted loop throttles it, and the unboosted sink brings vfg back down at only about 2 mV/us, so vfg moved 5.6 mV in the last 0.5 us before release at tt. Keeping the tail boosted after release instead made the released driver ring at slow.

## Ready timer

MTC charges CT (21 x 21 um) from PG, and two plain inverters square the ramp into RDY. HOLD (RST or not EN) discharges CT, so every reset lasts the full timer. The supply detector (below) also discharges CT through MCV, so bias-ready rises a full timer after VDD passes about two PMOS diode drops, which is below the lowest supply. The timer ends with no latch, because a weak PMOS latch on the inverter node was where several runs stopped with a time step too small (timestep_failures.md).

The timer is sized for the ff crossing at 1.08 V and 85 C, where the reference current is high and the inverter threshold low, so the timer is shortest while vfg still carries the tail of its start-up overshoot. With a 19 x 19 um capacitor the gates were released 1.72 us after EN there, with vfg still falling 3.59 mV in the last 0.5 us (row limit 2 mV). With 21 x 21 um it moves 1.36 mV, and the slow wake takes 7.81 us, 8.66 us at worst over 10 mismatch samples (`signoff sim signoff/akagate.toml wake --corner fast --at vdd=1.08` and `--corner slow --samples 10`). A smaller RISO (500 ohm) shortened the tail of the port but let the driver ring, and vfg moved 4.8 mV there.

## Supply detector

The timer's current and its inverters scale with the supply, so on their own they run to the end in subthreshold while VDD is still ramping. The supply detector keeps CT discharged until VDD is high enough for the reference to run and for vfg to follow REF.

MVP, a 2.75/1 PMOS diode fed from VDD through MVE (off in power-down), pulls XVD up. MVR, one unit of MN1 on NG, pulls it down with the reference current, and MVN (0.15/40 on PDB) holds it down while the reference does not run. XVD therefore sits one diode drop at the reference current below VDD, and it passes the threshold of the stacked first inverter only once VDD exceeds about two such drops. Three inverters square it into XVL, which drives MCV on CT. The threshold follows |Vgs| of the PMOS, lowest hot and at the fast process. The reference-current holder raises it where that current is largest, so that the spread over process and temperature is smaller than a bare diode stack gives. The first inverter's devices set most of the mismatch of the threshold, so they are 2 um wide.

A power-up with EN tied high and RST tied low (powerup bench, 1 ms ramp) releases the gates at these supplies:

| Corner | Release |
|---|---|
| fast (ff, 85 C) | 0.642 V |
| ff, 85 C, ramp to 1.08 V | 0.641 V |
| ff, -40 C | 0.786 V |
| tt (27 C) | 0.763 V |
| tt, 85 C, ramp to 1.08 V | 0.667 V |
| ss, 85 C, ramp to 1.08 V | 0.723 V |
| slow (ss, -40 C) | 0.921 V |
| slow, 10 mismatch samples (VDD/2) | 0.903 V to 0.966 V |
| fast, 10 mismatch samples (0.25 V) | 0.614 V to 0.741 V |

These are release_vdd_v of `signoff sim signoff/akagate.toml powerup --corner CORNER --at vcm=0.25`, with `--at temp=85 --at vdd=1.08` or `--at temp=-40` added for the other lines and `--samples 10` for the mismatch lines. The slow corner leaves at least 114 mV to the lowest supply. At the fast process and 85 C the reference is still short of its final current when the gates are released, but vfg already follows REF there, and the settled gain after the power-up lies within 0.01 dB of the gain bench's figure at the same corner and common mode (power_up_release.md). The detector draws about 3.4 uA at tt while active, most of it in the first inverter, whose input sits a diode drop below VDD, and leaks about 5.5 nA at fast in power-down (supply bench, with and without it). It costs the slow EN wake about 20 ns (wake bench, slow).
