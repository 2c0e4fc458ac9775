* floating-gate fixture
* Each gate is tied through a noiseless resistor to a held voltage, and fed a bench
* current equal to its own gate current, so the resistor carries nothing. The
* control script first opens the resistor for a real reset, then holds every gate
* at the voltage that reset left on it.

vhold1 hold1 0 0
vhold2 hold2 0 0
vhold3 hold3 0 0
vhold4 hold4 0 0
rfix1 xdut.xa1.fgp hold1 1e15 noisy=0
rfix2 xdut.xa1.fgn hold2 1e15 noisy=0
rfix3 xdut.xa2.fgp hold3 1e15 noisy=0
rfix4 xdut.xa2.fgn hold4 1e15 noisy=0
igate1 0 xdut.xa1.fgp 0
igate2 0 xdut.xa1.fgn 0
igate3 0 xdut.xa2.fgp 0
igate4 0 xdut.xa2.fgn 0
