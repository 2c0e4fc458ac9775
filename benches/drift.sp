akagate output drift over 100 us after wake-up
* +15 mV from a bench bridge centred on vcm, split evenly over both outputs
* the window starts 10 us after EN, the wake-up limit, and the output swing is referred to the input

.include $ROOT/spice/akagate.sp

.param vsup = {vdd}
.param half = {vsup/2}
.param vcm = {half}

vdd vdd 0 {vsup}
vref refs 0 {half}
rref refs ref 100

vbottom bottom 0 {vcm-half}
vex top bottom {vsup}
rtp top bp 10k
rbp bp bottom 10k
rtn top bn 10k
rbn bn bottom 10k
vsigp bp inp 7.5m
vsign inn bn 7.5m

ven ens 0 pwl(0 0 1u 0 1.002u {vsup})
rens ens en 500
vrst rsts 0 pwl(0 0 0.5u 0 0.502u {vsup} 1.5u {vsup} 1.502u 0)
rrsts rsts rst 500

xdut vdd 0 inp inn ref out en rst akagate

cload out 0 2p
rload out ref 100k

.control
set num_threads=1
save v(out) v(ref) v(inp) v(inn)
tran 5n 111u 0 100n
let vo = v(out) - v(ref)
let vi = v(inp) - v(inn)
meas tran highest max vo from=11u to=111u
meas tran lowest min vo from=11u to=111u
meas tran level avg vo from=11u to=13u
meas tran input avg vi from=11u to=13u
let gain = level/input
let drift_mv = 1e3*(highest - lowest)/abs(gain)
echo "drift_mv = $&drift_mv"
echo "drift_gain = $&gain"
* CPU time of the run, read by CI (scripts/bench_cpu.py)
rusage totalcputime
.endc
.end
