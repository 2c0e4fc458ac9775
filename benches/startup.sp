akagate bias start-up after an EN step and after a VDD ramp
* the bias current is read from a bench mirror device on the VBP line
* run 1: EN steps at 1 us with VDD up; run 2: VDD ramps from 0 at 1 us to full at 2 us with EN tied high
* both times are counted from 1 us, so the ramp itself is inside the second figure
* with VDD at 0 V the operating point of run 2 can fall back on ngspice's transient
* method (seen at slow); it then gives the all-zero state that the ramp starts from

.include $ROOT/spice/akagate.sp

.param vsup = {vdd}
.param half = {vsup/2}
.param ramp = 0

vdd vdd 0 pwl(0 {(1-ramp)*vsup} 1u {(1-ramp)*vsup} 2u {vsup})
vref refs 0 {half}
rref refs ref 100

vex ex 0 {vsup}
rtp ex inp 10k
rbp inp 0 10k
rtn ex inn 10k
rbn inn 0 10k

ven ens 0 pwl(0 0 1u 0 1.002u {(1-ramp)*vsup} 2u {vsup})
rens ens en 500
vrst rsts 0 0
rrsts rsts rst 500

xdut vdd 0 inp inn ref out en rst akagate

* bench mirror: unit device on VBP
xmirror mirror xdut.vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
vmirror mirror 0 {half}

cload out 0 2p
rload out ref 100k

.control
set num_threads=1
save i(vmirror)
let starts = vector(2)
let k = 0
while k < 2
  if k = 1
    alterparam ramp = 1
    reset
  end
  tran 2n 30u 0 20n
  let current = i(vmirror)
  meas tran final avg current from=25u to=30u
  let bad = abs(current - final) gt 0.1*abs(final)
  let starts[k] = vecmax(time*bad) - 1u
  let k = k + 1
end
let t_start_us = 1e6*vecmax(starts)
let t_en_us = 1e6*starts[0]
let t_ramp_us = 1e6*starts[1]
echo "t_start_us = $&t_start_us"
echo "t_step_us = $&t_en_us"
echo "t_ramp_us = $&t_ramp_us"
* CPU time of the run, read by CI (scripts/bench_cpu.py)
rusage totalcputime
.endc
.end
