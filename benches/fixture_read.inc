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
let gate_min_mv = 1e3*vecmin(gates)
echo "gate_min_mv = $&gate_min_mv"

* plus-gate step of A1 at the release over its plate step, for the fixture check
meas tran release when v(xdut.gr)=0.5 fall=1
let before = release - 10n
meas tran gate_before find v(xdut.xa1.fgp) at=$&before
meas tran plate_end avg v(inp) from=9.5u to=10u
meas tran ref_end avg v(ref) from=9.5u to=10u
let transfer[0] = (g1 - gate_before)/(plate_end - ref_end)

* EN high for the small-signal runs; the bench's restart file then resets the circuit
* with every node's nodeset at its value at the end of the wake
alterparam en_dc = 1
