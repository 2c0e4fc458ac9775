akagate common-mode rejection from 10 Hz to 10 MHz with the floating-gate fixture
* the fixture and bridge of benches/cmrr.sp, with both transfers written for the curves
* the common-mode source moves both ends of the bridge together, with VDD and REF quiet

.include $ROOT/spice/akagate.sp
.include $ROOT/build/bench/curves/cmrr_sweep_nodes.inc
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
vbottom bottom 0 dc {vcm-half} ac 0
vex top bottom {vsup}
rtp top bp 10k
rbp bp bottom 10k
rtn top bn 10k
rbn bn bottom 10k
vsigp bp inp dc 0 ac 0.5
vsign bn inn dc 0 ac 0.5 180

* a real wake first, then active levels for the small-signal runs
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
set wr_singlescale
set wr_vecnames
save all

let gates = vector(4)
let transfer = vector(2)

* real reset
tran 2n 10u 0 20n
.include $ROOT/benches/fixture_read.inc
.include $ROOT/build/bench/curves/cmrr_sweep_restart.inc
.include $ROOT/benches/fixture_hold.inc

ac dec 20 10 10meg
let differential = (v(out) - v(ref))/(v(inp) - v(inn))
wrdata differential.txt differential
alter vsigp acmag = 0
alter vsign acmag = 0
alter vbottom acmag = 1
ac dec 20 10 10meg
let common = (v(out) - v(ref))/(v(inp) + v(inn))*2
wrdata common.txt common
rusage totalcputime
.endc
.end
