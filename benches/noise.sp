akagate input-referred noise from 10 Hz to 1 kHz with the floating-gate fixture
* the bridge resistors are bench resistors and make thermal noise, as the thermistor bridge would
* ngspice devices are silent in transient, so this figure is an estimate from .noise

.include $ROOT/spice/akagate.sp
.include $ROOT/build/bench/noise_nodes.inc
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

* lone rppd resistors: one for its noise, one for its value
vrn rn0 0 dc 0 ac 0
xrnoise rn0 rn 0 rppd w=1u l=20u b=0 m=1
vrr rr0 0 dc 0.1
xrvalue rr0 0 0 rppd w=1u l=20u b=0 m=1

cload out 0 2p
rload out ref 100k

.control
set num_threads=1
save all

let gates = vector(4)
let transfer = vector(2)
let resistance = 0
let rppd_noise_ratio = 0

* real reset
tran 2n 10u 0 20n
.include $ROOT/benches/fixture_read.inc
.include $ROOT/build/bench/noise_restart.inc
.include $ROOT/benches/fixture_hold.inc

* resistor check against 4kTR at 27 C
let resistance = 0.1/abs(i(vrr))
save all
noise v(rn) vrn lin 2 10 1k
let rppd_noise_ratio = onoise_total^2/(4*1.380649e-23*300.15*resistance*990)

alter vsign acmag = 0
alter vsigp acmag = 1
noise v(out,ref) vsigp dec 20 10 1k
let vn_uv = 1e6*inoise_total
echo "vn_uv = $&vn_uv"
echo "rppd_noise_ratio = $&rppd_noise_ratio"
* CPU time of the run, read by CI (scripts/bench_cpu.py)
rusage totalcputime
.endc
.end
