# akagate_bias design notes

Three parts of the bias cell failed in their first form and were changed before the figures in the report were taken.

## Start-up

The first start-up sensed the reference with an NMOS pull-down on NG against a PMOS copy of PG, and injected into NG through a 0.5/0.5 PMOS. At the slow corner the injection raised NG until the NG-gated pull-down outran the PMOS copy, so the start-up latched on (NG at 0.45 V instead of 0.31 V, and VR near VSS). The injecting PMOS was made weak (0.15/2). On a VDD ramp at slow the circuit then stayed in its leakage state with PG near VDD - 0.24 V, where the PMOS copy still outweighed an NG-gated pull-down, so the sensing node read "running" and the reference never started. The pull-down is now a stack of four 0.15/20 NMOS gated by PDB (about 0.3 uA at every corner), which does not depend on the reference, against a PMOS copy of four units. The reference starts after PD falls and after a 10 us VDD ramp at tt, slow and fast.

## vfg level

A replica diode with a resistor drop carrying a mirror of the reference gave a level shift proportional to absolute temperature (0.18 V at slow, 0.35 V at fast). No resistor value put vfg in the slow and fast windows together. The shift is now a fixed fraction of the replica gate-source voltage (a Vgs multiplier, VR = VDD - 1.55 |Vgs|), which is nearly flat across corners. The replica must run at the pair current density, because above it the gate-source voltage of the 10 um long device rises with temperature. A 5 um wide replica at twice the density put every corner below its window, and the full 10 um finger restored them.

## vfg driver

The first driver was a five-transistor OTA with a PMOS pass device. Its output cannot rise above the common source of its input pair, which sits below the pass gate level at tt and fast, so the loop lost control. The OTA is now symmetrical, with a PMOS mirror to the output, so the pass gate can swing to VDD. Its tail was also moved from VBP to PG, because VBP takes up to 1 us to come down at slow, and a starved OTA let VFG overshoot by 90 mV.
