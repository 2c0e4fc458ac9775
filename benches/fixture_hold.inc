* gate currents with the gates pinned
alter vhold1 dc = $&g1
alter vhold2 dc = $&g2
alter vhold3 dc = $&g3
alter vhold4 dc = $&g4
alter vaim1 dc = $&aim1
alter vaim2 dc = $&aim2
op
let ig1 = 0 - i(vhold1)
let ig2 = 0 - i(vhold2)
let ig3 = 0 - i(vhold3)
let ig4 = 0 - i(vhold4)
let currents[0] = ig1
let currents[1] = ig2
let currents[2] = ig3
let currents[3] = ig4
alter igate1 dc = $&ig1
alter igate2 dc = $&ig2
alter igate3 dc = $&ig3
alter igate4 dc = $&ig4

* held gates against the real reset
op
let held[0] = v(xdut.xa1.fgp)
let held[1] = v(xdut.xa1.fgn)
let held[2] = v(xdut.xa2.fgp)
let held[3] = v(xdut.xa2.fgn)
let gate_err_mv = 1e3*vecmax(abs(held - gates))
let gate_current_pa = 1e12*vecmax(abs(currents))
echo "gate_err_mv = $&gate_err_mv"
echo "gate_current_pa = $&gate_current_pa"
