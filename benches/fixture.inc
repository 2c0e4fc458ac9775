* floating-gate fixture
* Each gate is held through a noiseless 1 Tohm resistor at the voltage that the real wake
* of the same run left on it. A 1e12 H inductor in series with 1 ohm pins that DC level for
* the operating point, carries the gate current, and is open above 1 Hz. The minus-gate pins
* sit on a servo that moves them by the buffer's output error (sense1 and sense2, set by the
* bench), because at DC each buffer is open loop and microvolts of pin error rail it.
* The bench includes fixture_read.inc after the wake, its generated restart file (every
* node's nodeset at its end-of-wake value, see doc/notes/fixture_operating_point.md), then
* fixture_hold.inc. It declares gates as vector(4) and transfer as vector(2) before its first analysis,
* so that they outlive its plots.

* resistor and servo are off in the real wake (fx_on = 0): 1e12 ohm to 0 V there stopped
* a cmrr mismatch sample with a time step too small, and the servo upset the first step
* at fast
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
