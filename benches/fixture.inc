* floating-gate fixture
* Each gate is tied through a noiseless 1 Tohm resistor to a held voltage and fed a
* bench current equal to its own gate current, so the resistor carries nothing. The
* held voltage is the one that a real reset left on that gate earlier in the same run.
* ngspice finds no operating point with the gates on 1 Tohm alone (gmin and source
* stepping fail), so a 1e12 H bench inductor in parallel pins the DC level; above 1 Hz
* it is far more open than the resistor, and it is silent in .noise. Its series
* resistor is 1e15 ohm during the real reset and 1 ohm for the small-signal runs.

vhold1 hold1 0 0
vhold2 hold2 0 0
vhold3 hold3 0 0
vhold4 hold4 0 0
rfix1 xdut.xa1.fgp hold1 1e12 noisy=0
rfix2 xdut.xa1.fgn hold2 1e12 noisy=0
rfix3 xdut.xa2.fgp hold3 1e12 noisy=0
rfix4 xdut.xa2.fgn hold4 1e12 noisy=0
rpin1 pin1 hold1 1e15 noisy=0
lfix1 xdut.xa1.fgp pin1 1e12
rpin2 pin2 hold2 1e15 noisy=0
lfix2 xdut.xa1.fgn pin2 1e12
rpin3 pin3 hold3 1e15 noisy=0
lfix3 xdut.xa2.fgp pin3 1e12
rpin4 pin4 hold4 1e15 noisy=0
lfix4 xdut.xa2.fgn pin4 1e12
igate1 0 xdut.xa1.fgp 0
igate2 0 xdut.xa1.fgn 0
igate3 0 xdut.xa2.fgp 0
igate4 0 xdut.xa2.fgn 0
