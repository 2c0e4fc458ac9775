# akagate_bias design notes

Three parts of the bias cell failed in their first form and were changed before the figures in the report were taken.

## Start-up

The first start-up sensed the reference with an NMOS pull-down on NG against a PMOS copy of PG, and injected into NG through a 0.5/0.5 PMOS. At the slow corner the injection raised NG until the NG-gated pull-down outran the PMOS copy, so the start-up latched on (NG at 0.45 V instead of 0.31 V, and VR near VSS). The injecting PMOS was made weak (0.15/2). On a VDD ramp at slow the circuit then stayed in its leakage state with PG near VDD - 0.24 V, where the PMOS copy still outweighed an NG-gated pull-down, so the sensing node read "running" and the reference never started. The pull-down is now a stack of four 0.15/20 NMOS gated by PDB (about 0.3 uA at every corner), which does not depend on the reference, against a PMOS copy of four units. The reference starts after PD falls and after a 10 us VDD ramp at tt, slow and fast.

## vfg level

A replica diode with a resistor drop carrying a mirror of the reference gave a level shift proportional to absolute temperature (0.18 V at slow, 0.35 V at fast). No resistor value put vfg in the slow and fast windows together. The shift is now a fixed fraction of the replica gate-source voltage (a Vgs multiplier, VR = VDD - 1.55 |Vgs|), which is nearly flat across corners. The replica must run at the pair current density, because above it the gate-source voltage of the 10 um long device rises with temperature. A 5 um wide replica at twice the density put every corner below its window, and the full 10 um finger restored them.

## vfg driver

The first driver was a five-transistor OTA with a PMOS pass device. Its output cannot rise above the common source of its input pair, which sits below the pass gate level at tt and fast, so the loop lost control. The OTA is now symmetrical, with a PMOS mirror to the output, so the pass gate can swing to VDD. Its tail was also moved from VBP to PG, because VBP takes up to 1 us to come down at slow, and a starved OTA let VFG overshoot by 90 mV.

## Ready timer

At fast, vfg still moved 5.8 mV in the last 0.5 us before release, because it overshoots after power-up and settles with a tail of about 0.25 us. The timer capacitor went from 16 x 16 um to 19 x 19 um, which delays bias-ready by about 40 % at every corner (at fast the wake bench now releases the gates 1.95 us after EN).

The timer first ended in a weak PMOS latch (0.22/1) that snapped the inverter node. Its snap was where several runs stopped with a time step too small (timestep_failures.md). The timer ramp rises monotonically to VDD, so two plain inverters give a clean edge, and the latch was removed.

## vfg isolation

The gate reset switches of the buffers were widened from 0.5 um to 4 um (reset_repeatability.md). Their resistance had damped the vfg loop, which then rang with the 260 pF of gates at about 0.8 MHz (vfg moved 9.1 mV in the last 0.5 us before release at fast). A 1 kohm rppd (w=2u l=7.7u) now sits between the driver and the VFG port, and the driver senses its own side of it. The port follows the driver with a time constant of about 0.26 us (1 kohm and 260 pF), which is common to all four gates and stores no differential error. Each gate follows the port through its switch in about 60 ns.
