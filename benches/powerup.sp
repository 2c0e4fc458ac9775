akagate gain after a power-up with EN tied high and RST tied low
* VDD ramps from 0 V with no initial condition; REF, the bridge excitation and its common
* mode follow the ramp, so vcm is the common mode at the end of the ramp
* the gain is taken from the settled outputs at +15 mV and -15 mV, 18 us to 20 us after the
* ramp ends, as the wake bench takes its function figure

.include $ROOT/spice/akagate.sp

.param vsup = {vdd}
.param half = {vsup/2}
.param vcm = {half}
.param vdiff = 0.015
.param rplus = {10k*(half+vdiff)/(half-vdiff)}
.param t_ramp = 1m
.param t_end = {1u+t_ramp}
vramp ramp_set 0 {t_ramp}

* time grid: breakpoints after the ramp keep the settling window resolved whatever the
* maximum step of the ramp
vgrid grid 0 pulse(0 1 {t_end} 10n 10n 240n 500n)
rgrid grid 0 1meg

* a second grid keeps the step under 100 ns while bias-ready rises, from just before the
* ready timer starts to charge (t_ready, found by a first pass) for 30 us; the timer runs
* slowest at the slow corner with a supply near 0.9 V
.param t_ready = 1
vfine fine 0 pulse(0 1 {t_ready-1u} 1n 1n 99n 200n 150)
rfine fine 0 1meg

vdd vdd 0 pwl(0 0 1u 0 {t_end} {vsup})
vref refs 0 pwl(0 0 1u 0 {t_end} {half})
rref refs ref 100

* bridge, centred on vcm at the end of the ramp
vbottom bottom 0 pwl(0 0 1u 0 {t_end} {vcm-half})
vex ex bottom pwl(0 0 1u 0 {t_end} {vsup})
rtp ex inp 10k
rbp inp bottom {rplus}
rtn ex inn 10k
rbn inn bottom 10k

* EN tied to VDD and RST to VSS, each through 500 ohm
rens vdd en 500
rrsts rst 0 500

xdut vdd 0 inp inn ref out en rst akagate

cload out 0 2p
rload out ref 100k

.control
set num_threads=1
save v(out) v(ref) v(inp) v(inn) v(vdd) v(xdut.gr) v(xdut.xbias.xtm)
let final = vector(2)
let input = vector(2)
let drift = vector(2)
let release = vector(2)
let k = 0

let tstop = @vramp[dc] + 21u
* steps bounded by counts over the ramp and by 2 us and 1 us in absolute terms, so that a
* slow ramp cannot step past the start of the ready delay
let tmax = @vramp[dc]/500
let tfirst = @vramp[dc]/1000
if tmax > 2u
  let tmax = 2u
end
if tfirst > 1u
  let tfirst = 1u
end

* first pass, up to the start of the ready delay
stop when v(xdut.xbias.xtm) > 0.03
tran 10n $&tstop 0 $&tfirst
let t_ready = time[length(time) - 1]
delete all
alterparam t_ready = $&t_ready
reset
while k < 2
  if k = 1
    alterparam vdiff = -0.015
    reset
  end
  tran 10n $&tstop 0 $&tmax
  let vo = v(out) - v(ref)
  let vi = v(inp) - v(inn)
  let tend = time[length(time) - 1]
  let tfrom = tend - 2u
  let tearly = tend - 4u
  meas tran fin avg vo from=$&tfrom to=$&tend
  meas tran din avg vi from=$&tfrom to=$&tend
  meas tran early avg vo from=$&tearly to=$&tfrom
  * gr switches with the supply, so the release is the last time that it stood above VDD/2
  let held = v(xdut.gr) gt 0.5*v(vdd)
  let trel = vecmax(time*held)
  meas tran vrel find v(vdd) at=$&trel
  let final[k] = fin
  let input[k] = din
  let drift[k] = (fin - early)/2u
  let release[k] = vrel
  let k = k + 1
end

let gain_db = db((final[0] - final[1])/(input[0] - input[1]))
let release_vdd_v = vecmin(release)
let drift_uv_per_us = vecmax(abs(drift))
let out_plus_mv = 1e3*final[0]
let out_minus_mv = 1e3*final[1]
* an output that still moves by a tenth of the 0.1 % band per microsecond has no gain
if drift_uv_per_us < 30
  echo "gain_db = $&gain_db"
else
  echo "powerup: output still moving"
end
echo "release_vdd_v = $&release_vdd_v"
echo "drift_uv_per_us = $&drift_uv_per_us"
echo "out_plus_mv = $&out_plus_mv"
echo "out_minus_mv = $&out_minus_mv"
* CPU time of the run, read by CI (scripts/bench_cpu.py)
rusage totalcputime
.endc
.end
