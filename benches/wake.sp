akagate wake-up from EN and RST with the bridge at +15 mV and -15 mV
* the bridge has its own excitation, equal to VDD but not the VDD pin
* each input sees 5 kohm; one bottom resistor is trimmed for the differential level

.include $ROOT/spice/akagate.sp

.param vsup = {vdd}
.param half = {vsup/2}
.param vcm = {half}
.param vdiff = 0.015
.param rplus = {10k*(half+vdiff)/(half-vdiff)}
.param ten = 1u
* runs outside CI: rst_wake = 0 keeps RST low at EN rising, en_low sets the EN-low pulse
.param rst_wake = 1
.param en_low = 100n
* pulses = 1 runs the first wake on to 36 us through the two short pulses below; the rows
* that judge the pulses set it, so that each run stays within the CPU budget
.param pulses = 0
vpulses pulses_set 0 {pulses}

vdd vdd 0 {vsup}
vref refs 0 {half}
rref refs ref 100

* bridge, centred on vcm
vbottom bottom 0 {vcm-half}
vex ex bottom {vsup}
rtp ex inp 10k
rbp inp bottom {rplus}
rtn ex inn 10k
rbn inn bottom 10k

* EN and RST through 500 ohm with 2 ns edges; RST leads EN and drops 0.5 us after it
* the first run goes on with a 100 ns RST pulse at 14 us and a 100 ns EN-low pulse at 25 us,
* and the output must come back within 0.1 % of its final value after each
ven ens 0 pwl(0 0 {ten} 0 {ten+2n} {vsup} 25u {vsup} 25.002u 0 {25u+en_low} 0 {25.002u+en_low} {vsup})
rens ens en 500
vrst rsts 0 pwl(0 0 {ten-0.5u} 0 {ten-0.5u+2n} {rst_wake*vsup} {ten+0.5u} {rst_wake*vsup} {ten+0.5u+2n} 0
+ 14u 0 14.002u {vsup} 14.1u {vsup} 14.102u 0)
rrsts rsts rst 500

xdut vdd 0 inp inn ref out en rst akagate

* bench mirror: unit device on VBP, for the bias current across the release
xmirror mirror xdut.vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmirror mirror 0 {half}

* load
* vfg_err_mv is how far vfg moved in the 0.5 us before the gates were released, and
* bias_kick_pct how far the bias current moved in the 3 us after the release; the switch
* edges of the release couple into VBP for about 50 ns, so the window starts 100 ns after it
cload out 0 2p
rload out ref 100k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(ref) v(inp) v(inn) v(xdut.vfg) v(xdut.gr) i(vmirror)
let wake = vector(2)
let final = vector(2)
let input = vector(2)
let vfgerr = vector(2)
let drift = vector(2)
let pulses = vector(2)
let kick = vector(2)

let k = 0
while k < 2
  if k = 1
    alterparam vdiff = -0.015
    reset
  end
  if k = 0
    let with_pulses = @vpulses[dc]
    if with_pulses > 0.5
      tran 2n 36u 0 20n
    else
      tran 2n 13u 0 20n
    end
  else
    tran 2n 13u 0 20n
  end
  let vo = v(out) - v(ref)
  let vi = v(inp) - v(inn)
  * the output record for the datasheet curves (scripts/curves.py)
  if k = 0
    wrdata wake_plus.txt vo
  else
    wrdata wake_minus.txt vo
  end
  meas tran fin avg vo from=11u to=13u
  meas tran din avg vi from=11u to=13u
  meas tran early avg vo from=11u to=11.5u
  meas tran late avg vo from=12.5u to=13u
  meas tran trel when v(xdut.gr)=0.5 fall=1
  let tjust = trel - 10n
  meas tran vfgrel find v(xdut.vfg) at=$&tjust
  let tbefore = trel - 0.5u
  meas tran vfgbefore find v(xdut.vfg) at=$&tbefore
  let bad = abs(vo - fin) gt 1e-3*abs(fin)
  let bad = bad*(time lt 13u)
  let wake[k] = vecmax(time*bad) - 1u
  let final[k] = fin
  let input[k] = din
  let vfgerr[k] = vfgrel - vfgbefore
  let drift[k] = (late - early)/1.5u
  let tsettle = trel + 0.1u
  let tkick = trel + 3u
  meas tran ibefore find i(vmirror) at=$&tjust
  meas tran imax max i(vmirror) from=$&tsettle to=$&tkick
  meas tran imin min i(vmirror) from=$&tsettle to=$&tkick
  let up = abs(imax - ibefore)
  let down = abs(imin - ibefore)
  let kick[k] = (up + down + abs(up - down))/(2*abs(ibefore))
  if k = 0 & with_pulses > 0.5
    meas tran after_rst avg vo from=23u to=24u
    meas tran after_en avg vo from=35u to=36u
    let pulses[0] = 100*abs(after_rst/fin - 1)
    let pulses[1] = 100*abs(after_en/fin - 1)
  end
  let k = k + 1
end

let gain = (final[0] - final[1])/(input[0] - input[1])
let gain_db = db(gain)
let t_wake_us = 1e6*vecmax(wake)
let vfg_err_mv = 1e3*vecmax(abs(vfgerr))
let bias_kick_pct = 100*vecmax(kick)
let drift_uv_per_us = vecmax(abs(drift))
let out_plus_mv = 1e3*final[0]
let out_minus_mv = 1e3*final[1]
* untrimmed offset referred to the input, from the line through both settled outputs
let offset_uv = 1e6*(final[0]/gain - input[0])
echo "gain_db = $&gain_db"
echo "t_wake_us = $&t_wake_us"
echo "vfg_err_mv = $&vfg_err_mv"
echo "bias_kick_pct = $&bias_kick_pct"
echo "drift_uv_per_us = $&drift_uv_per_us"
echo "out_plus_mv = $&out_plus_mv"
if with_pulses > 0.5
  let rst_pulse_error_pct = pulses[0]
  let en_pulse_error_pct = pulses[1]
  echo "rst_pulse_error_pct = $&rst_pulse_error_pct"
  echo "en_pulse_error_pct = $&en_pulse_error_pct"
end
echo "out_minus_mv = $&out_minus_mv"
echo "offset_uv = $&offset_uv"
* CPU time of the run, read by CI (scripts/bench_cpu.py)
rusage totalcputime
.endc
.end
