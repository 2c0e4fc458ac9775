akagate bias start-up after an EN step, an EN toggle and a slow VDD ramp
* RST is held high throughout, so that no gate release falls inside the window
* the bias current is read from a bench mirror device on VBP and compared with the design
* value from the bench copy of the beta-multiplier core in bias_replica.inc; t_start is the
* last time that it was more than 10 % away from that value, counted from the last EN rising
* edge or from the end of the VDD ramp (zero where the current was already there), and a run
* that never gets there reports its whole length
* injector_vsg_mv is the source-gate voltage of the start-up injector at the end of each
* run; once started it must be off, with its gate near VDD

.include $ROOT/spice/akagate.sp

.param vsup = {vdd}
.param half = {vsup/2}
* case 0: EN step; case 1: EN high, low and high again inside start-up; case 2: 100 us VDD ramp
.param case = 0
.param t_ramp = 100u
.param ramped = {case == 2 ? 1 : 0}
.param toggled = {case == 1 ? 1 : 0}

vdd vdd 0 pwl(0 {(1-ramped)*vsup} 1u {(1-ramped)*vsup} {1u+ramped*t_ramp+1n} {vsup})
vref refs 0 pwl(0 {(1-ramped)*half} 1u {(1-ramped)*half} {1u+ramped*t_ramp+1n} {half})
rref refs ref 100

vex ex 0 pwl(0 {(1-ramped)*vsup} 1u {(1-ramped)*vsup} {1u+ramped*t_ramp+1n} {vsup})
rtp ex inp 10k
rbp inp 0 10k
rtn ex inn 10k
rbn inn 0 10k

* EN follows the supply in the ramp case
ven ens 0 pwl(0 0 1u 0 {1.002u+ramped*t_ramp} {vsup} 1.4u {vsup} {1.402u} {(1-toggled)*vsup}
+ 1.7u {(1-toggled)*vsup} 1.702u {vsup})
rens ens en 500
vrst rsts 0 pwl(0 0 0.5u 0 0.502u {vsup})
rrsts rsts rst 500

xdut vdd 0 inp inn ref out en rst akagate

.include $ROOT/benches/bias_replica.inc

* bench mirror: unit device on VBP
xmirror mirror xdut.vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmirror mirror 0 {half}

cload out 0 2p
rload out ref 100k

.control
set num_threads=1
save i(vmirror) i(vrmirror) v(vdd) v(xdut.xbias.xb)
let starts = vector(3)
let finals = vector(3)
let injector = vector(3)
let k = 0
while k < 3
  alterparam case = $&k
  reset
  if k = 2
    tran 2n 121u 0 100n
    let t0 = 101u
  else
    tran 2n 21u 0 20n
    let t0 = 1u + 0.7u*k
  end
  let current = i(vmirror)
  let tend = time[length(time) - 1]
  let tfrom = tend - 5u
  meas tran final avg current from=$&tfrom to=$&tend
  meas tran design avg i(vrmirror) from=$&tfrom to=$&tend
  meas tran gate_end avg v(xdut.xbias.xb) from=$&tfrom to=$&tend
  meas tran vdd_end avg v(vdd) from=$&tfrom to=$&tend
  let bad = abs(current - design) gt 0.1*abs(design)
  let starts[k] = vecmax(time*bad) - t0
  if starts[k] lt 0
    let starts[k] = 0
  end
  let finals[k] = final/design - 1
  let injector[k] = vdd_end - gate_end
  let k = k + 1
end
let t_start_us = 1e6*vecmax(starts)
let t_step_us = 1e6*starts[0]
let t_toggle_us = 1e6*starts[1]
let t_ramp_us = 1e6*starts[2]
let iref_error_pct = 100*vecmax(abs(finals))
let iref_ua = 1e6*abs(final)
let injector_vsg_mv = 1e3*vecmax(injector)
echo "t_start_us = $&t_start_us"
echo "t_step_us = $&t_step_us"
echo "t_toggle_us = $&t_toggle_us"
echo "t_ramp_us = $&t_ramp_us"
echo "iref_error_pct = $&iref_error_pct"
echo "iref_ua = $&iref_ua"
echo "injector_vsg_mv = $&injector_vsg_mv"
* CPU time of the run, read by CI (scripts/bench_cpu.py)
rusage totalcputime
.endc
.end
