# Time-step failures at release

Single runs stopped with "Timestep too small" (time step 2.5e-20 s) at three kinds of moment: the release of the gates in the slow wake (4.12 us), the rise of bias-ready during a reset (tt mismatch sample 9 of the wake bench at 16.14 us, the slow gain bench at 4.12 us) and the release after the EN-low pulse (slow mismatch sample 1 at 28.15 us). ngspice named the node REF or a floating gate. Each failure was repeatable, and each went away with a small change of options, but a different run then failed.

| Attempt | Options | Result |
|---|---|---|
| 1 | reltol=1e-4 method=gear | the slow wake stopped at release |
| 2 | adds abstol=1e-13 vntol=1e-7 | slow wake passed; tt wake sample 9 stopped at the ready edge |
| 3 | reltol=1e-4 trtol=1 method=gear | those two passed; the fast wake stopped at release |
| 4 | adds rshunt=1e15 | those passed; the slow gain bench stopped at the ready edge |

Every failure in attempts 2 to 4 fell at the start of the bias-ready edge, where the timer's weak PMOS latch (0.22/1) snapped the inverter node. With that latch removed, or with 20 fF added on the inverter node or on RDY, the slow gain run passed. The latch was removed (see akagate_bias.md), and the options of attempt 4 were kept: trtol=1 limits the step at the fast edges of the logic, and a shunt from every node to ground gives the capacitor-only clusters of a released gate and its plates a DC path without loading them (0.3 fA at 0.3 V with 1e15 ohm). The shunt is now 1e14 ohm, with a supply-ramped transient operating point, since the control logic's switch drivers were sized (doc/notes/ctrl_flow.md).

After that change, 30 wake runs (tt, slow and fast, 10 mismatch samples each, `signoff sim signoff/akagate.toml wake --corner CORNER --samples 10`) and a whole `signoff run` finished with no time-step failure.

The powerup bench steps up to 2 us through its 1 ms supply ramp, and at that step runs at tt and slow stopped as bias-ready began to rise, with ngspice naming REF. It makes a first pass to the start of the ready delay and then holds the step under 100 ns for 30 us from there with a grid of breakpoints (power_up_release.md).

The model bench's block run of one buffer with the control and bias cells (benches/model/fgbuf_tran.sp) stopped the same way at the bias-ready edge, at tt with one sizing of the supply detector and at slow with another. Its deck had the top level's wire loads on the phase lines but not on rdy, pd, hold and en. With those four (10 fF, 20 fF, 10 fF and 40 fF, as in spice/akagate.sp) it runs through at both.
