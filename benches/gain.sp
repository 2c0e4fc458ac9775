akagate differential gain at 1 kHz with the floating-gate fixture
* balanced bridge of bench resistors with its own excitation, centred on vcm
* the differential signal is injected in series with both bridge outputs

.include $ROOT/spice/akagate.sp
.include $ROOT/build/bench/gain_nodes.inc
.include $ROOT/benches/fixture.inc
vsense1 sense1 xdut.o1 0
vsense2 sense2 xdut.o2 0

.param vsup = {vdd}
.param half = {vsup/2}
.param vcm = {half}

vdd vdd 0 {vsup}
vref refs 0 {half}
rref refs ref 100

* bridge
vbottom bottom 0 {vcm-half}
vex top bottom {vsup}
rtp top bp 10k
rbp bp bottom 10k
rtn top bn 10k
rbn bn bottom 10k
vsigp bp inp dc 0 ac 0.5
vsign bn inn dc 0 ac 0.5 180

* a real wake first, then active levels for the small-signal runs
* EN starts low for the real wake and is high in the small-signal runs (en_dc)
.param en_dc = 0
ven ens 0 dc {en_dc*vsup} pwl(0 0 1u 0 1.002u {vsup})
rens ens en 500
vrst rsts 0 dc 0 pwl(0 0 0.5u 0 0.502u {vsup} 1.5u {vsup} 1.502u 0)
rrsts rsts rst 500

xdut vdd 0 inp inn ref out en rst akagate

cload out 0 2p
rload out ref 100k

.control
set num_threads=1
save all

let gates = vector(4)
let held = vector(4)
let currents = vector(4)

* real reset
tran 2n 10u 0 20n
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

* each node of the amplifier starts the small-signal operating point from its
* value at the end of the real wake (nodesets; see benches/fixture.inc)
alterparam en_dc = 1
.include $ROOT/build/bench/gain_restart.inc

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

ac lin 1 1k 1k
let gain_db = db(v(out) - v(ref))
echo "gain_db = $&gain_db"
* CPU time of the run, read by CI (scripts/bench_cpu.py)
rusage totalcputime
.endc
.end
