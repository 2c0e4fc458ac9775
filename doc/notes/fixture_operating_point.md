# Small-signal operating point at the slow corner

The gain, cmrr, noise and loop benches wake the amplifier for real, read the gate voltages that the reset left, and then solve an operating point with each floating gate held by the fixture (1 Tohm to its post-reset voltage, and a 1e12 H inductor in series with 1 ohm that pins the DC level and carries the gate current). Without the steps below, at slow (-40 C, 1.08 V) ngspice found no operating point: the direct Newton solve returned NaN at a pinned gate, dynamic and true gmin stepping stopped near 1.2e-7 S, and source stepping stopped below 1 % of the supplies. ngspice then fell back on its transient operating point, which starts from the t = 0 values of the PWL sources (EN low) and does not see the inductor pins, so the gain bench printed -418 dB.

## Cause

Two things made the point hard to find. At DC each buffer is open loop, because its feedback is capacitive, so gates pinned a few microvolts off their real values rail the buffers. The stepping path also folds: as gmin falls, the ready timer's node crosses its inverter threshold and the phase logic switches the gate, plate and balance switches, so no continuous path leads to the active state. Breaking the link from bias-ready to the control logic alone let gmin stepping finish.

## Fix

- Each minus-gate pin sits on a bench servo that moves it by its buffer's output error against the output left by the real reset. It acts through the inductor alone and is off (gain 0) during the real wake.
- Every node of the amplifier (the top-level nets and the inner nets of each block, 112 to 115 nodes) gets a .nodeset at its value at the end of the real wake. scripts/fixture_nodes.py types out the parameters and nodesets (build/bench/BENCH_nodes.inc) and the control lines that read the last time point, set the parameters and reset the circuit (build/bench/BENCH_restart.inc). With these the operating point converges in the first Newton solve at every corner.
- EN is low in the first operating point of the real wake and high in the small-signal runs (en_dc), because ngspice uses a source's DC value for the first point of a transient too.
- The pin resistor in series with each inductor is 1 ohm throughout. With 1e15 ohm the node between them was all but floating. During the wake the inductor keeps its initial current, that of a gate held at VSS in power-down (a few fA), because 1 V across 1e12 H changes it by 1e-17 A in 10 us.
- The fixture resistors are 1e15 ohm during the real wake and 1e12 ohm after the restart. With 1e12 ohm to 0 V the real wake of one cmrr mismatch sample stopped with a time step too small at release.

The small-signal analyses start from one operating point solved after the restart (fixture_hold.inc). Without it, the first AC analysis solved its own point from the nodesets and, at slow with 0.8 V common mode, fell back on the transient point and gave -438 dB. The fixture's common-mode transfer agrees with the gate step of the real release within 0.4 % at 0.25 V and 0.8 V common mode at every corner (gain_cm bench, row fixture_transfer).
