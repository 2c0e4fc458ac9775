* floating-gate fixture
* Each gate is tied through a noiseless 1 Tohm resistor to a held voltage and fed a
* bench current equal to its own gate current, so the resistor carries nothing. The
* held voltage is the one that a real reset left on that gate earlier in the same run.
* ngspice finds no operating point with the gates on 1 Tohm alone (gmin and source
* stepping fail), so a 1e12 H bench inductor in parallel pins the DC level; above 1 Hz
* it is far more open than the resistor, and it is silent in .noise. In the real wake
* it carries its initial current, that of a gate held at VSS in power-down (a few fA),
* unchanged: 1 V across it moves the current by 1e-17 A in 10 us. Its series resistor
* is 1 ohm throughout; with 1e15 ohm the node between the two was all but floating and
* a mismatch sample of the cmrr bench stopped with a time step too small at release.
* At DC each buffer is open loop (its feedback is capacitive), so a gate pinned a few
* microvolts off its real value rails the buffer, and at the slow corner the operating
* point is then not found. The pin of each minus gate therefore sits on a bench servo
* that moves it by the buffer's output error (sense node against the output that the
* real reset left, aim); the bench defines sense1 and sense2 at the A1 and A2 outputs.
* The servo acts through the inductor alone, so it is open in the small-signal runs,
* and gate_err_mv prints how far it moved the gate. Its gain is fx_on: 0 in the real
* wake (at the fast corner the servo upsets the first time step), 1 after the restart.
* At the slow corner gmin and source stepping still fail (the bias-ready timer and the
* phase logic fold the stepping path), so every node of the amplifier is also given a
* nodeset at its value at the end of the real wake; scripts/fixture_nodes.py types out
* the two files that do this for each bench (build/bench/BENCH_nodes.inc in the netlist,
* build/bench/BENCH_restart.inc in the control part, after the real wake).

* the resistor is 1e15 ohm in the real wake, where the fixture should be absent (with
* 1e12 ohm to 0 V a mismatch sample of the cmrr bench stopped with a time step too
* small at release), and 1e12 ohm after the restart (fx_on = 1)
.param rfix = {1e15 - fx_on*(1e15 - 1e12)}
vhold1 hold1 0 0
vhold2 hold2 0 0
vhold3 hold3 0 0
vhold4 hold4 0 0
rfix1 xdut.xa1.fgp hold1 {rfix} noisy=0
rfix2 xdut.xa1.fgn hold2 {rfix} noisy=0
rfix3 xdut.xa2.fgp hold3 {rfix} noisy=0
rfix4 xdut.xa2.fgn hold4 {rfix} noisy=0
vaim1 aim1 0 0
vaim2 aim2 0 0
eservo2 servo2 hold2 sense1 aim1 {fx_on}
eservo4 servo4 hold4 sense2 aim2 {fx_on}
rpin1 pin1 hold1 1 noisy=0
lfix1 xdut.xa1.fgp pin1 1e12
rpin2 pin2 servo2 1 noisy=0
lfix2 xdut.xa1.fgn pin2 1e12
rpin3 pin3 hold3 1 noisy=0
lfix3 xdut.xa2.fgp pin3 1e12
rpin4 pin4 servo4 1 noisy=0
lfix4 xdut.xa2.fgn pin4 1e12
igate1 0 xdut.xa1.fgp 0
igate2 0 xdut.xa1.fgn 0
igate3 0 xdut.xa2.fgp 0
igate4 0 xdut.xa2.fgn 0
