akagate_bias start-up on a 1 ms VDD ramp
* the bias cell alone, with the gate loads of the tails and output sources on VBP and
* the four floating gates (about 260 pF) on VFG; PD and HOLD are low and BOOST follows
* the ramping supply through 500 ohm, as the control logic drives them while the gates are
* held in reset with EN high
* t_start counts from the end of the ramp and is judged against the design value of
* bias_replica.inc, as in the whole-amplifier start-up bench

.param vsup = {vdd}
.param half = {vsup/2}
.param t_ramp = 1m

vdd vdd 0 pwl(0 0 1u 0 {1u+t_ramp} {vsup})
vref refs 0 pwl(0 0 1u 0 {1u+t_ramp} {half})
rref refs ref 100

vpd pds 0 0
rpd pds pd 500
vhold holds 0 0
rhold holds hold 500
vboost boosts 0 pwl(0 0 1u 0 {1u+t_ramp} {vsup})
rboost boosts boost 500

xbias vdd 0 pd hold boost ref vbp vfg rdy akagate_bias

* VBP loads: two buffer tails and output sources, difference-stage tail and source
xtail1 ref vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=10 m=1 as=6p ad=6p ps=40.6u pd=40.6u
xtail2 ref vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=10 m=1 as=6p ad=6p ps=40.6u pd=40.6u
xtail3 ref vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=10 m=1 as=6p ad=6p ps=40.6u pd=40.6u
xsrc1 ref vbp vdd vdd sg13_lv_pmos w=60u l=1u ng=30 m=1 as=18p ad=18p ps=120.6u pd=120.6u
xsrc2 ref vbp vdd vdd sg13_lv_pmos w=60u l=1u ng=30 m=1 as=18p ad=18p ps=120.6u pd=120.6u
xsrc3 ref vbp vdd vdd sg13_lv_pmos w=60u l=1u ng=30 m=1 as=18p ad=18p ps=120.6u pd=120.6u
* VFG load: the four floating gates through their reset switches
xgate1 vfg 0 cap_cmim w=208u l=208u m=1
xgate2 vfg 0 cap_cmim w=208u l=208u m=1
xgate3 vfg 0 cap_cmim w=208u l=208u m=1
xgate4 vfg 0 cap_cmim w=208u l=208u m=1
cw_vbp vbp vdd 80f
cw_rdy rdy 0 10f

.include $ROOT/benches/bias_replica.inc

* bench mirror: unit device on VBP
xmirror mirror vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmirror mirror 0 {half}

.control
set num_threads=1
save i(vmirror) i(vrmirror) v(xbias.xb) v(vdd)
tran 10n 1.021m 0 2u
let current = i(vmirror)
let tend = time[length(time) - 1]
let tfrom = tend - 5u
meas tran final avg current from=$&tfrom to=$&tend
meas tran design avg i(vrmirror) from=$&tfrom to=$&tend
meas tran gate_end avg v(xbias.xb) from=$&tfrom to=$&tend
let bad = abs(current - design) gt 0.1*abs(design)
let t_start_us = 1e6*(vecmax(time*bad) - 1.001m)
if t_start_us lt 0
  let t_start_us = 0
end
let iref_ua = 1e6*abs(final)
let iref_error_pct = 100*abs(final/design - 1)
let injector_vsg_mv = 1e3*(v(vdd)[length(time) - 1] - gate_end)
echo "t_start_us = $&t_start_us"
echo "iref_ua = $&iref_ua"
echo "iref_error_pct = $&iref_error_pct"
echo "injector_vsg_mv = $&injector_vsg_mv"
* CPU time of the run, read by CI (scripts/bench_cpu.py)
rusage totalcputime
.endc
.end
