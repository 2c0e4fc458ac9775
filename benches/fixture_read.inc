* read the real reset: gate voltages and buffer outputs at the end of the wake
meas tran g1 avg v(xdut.xa1.fgp) from=9.5u to=10u
meas tran g2 avg v(xdut.xa1.fgn) from=9.5u to=10u
meas tran g3 avg v(xdut.xa2.fgp) from=9.5u to=10u
meas tran g4 avg v(xdut.xa2.fgn) from=9.5u to=10u
meas tran aim1 avg v(sense1) from=9.5u to=10u
meas tran aim2 avg v(sense2) from=9.5u to=10u
let gates[0] = g1
let gates[1] = g2
let gates[2] = g3
let gates[3] = g4

* EN high for the small-signal runs; the bench's restart file then resets the circuit
* with every node's nodeset at its value at the end of the wake
alterparam en_dc = 1
