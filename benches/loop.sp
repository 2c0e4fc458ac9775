akagate loop phase margins from Tian probes at the three op-amp outputs
* the amplifier is built here from its blocks as in the top level, with a probe
* between each op-amp output and everything that it drives
* A1 and A2 are probed alone, then together in phase and in antiphase

.include $ROOT/build/bench/loop_nodes.inc
.include $ROOT/benches/fixture.inc
vsense1 sense1 o1 0
vsense2 sense2 o2 0

.param vsup = {vdd}
.param half = {vsup/2}

vdd vdd 0 {vsup}
vref refs 0 {half}
rref refs ref 100

* balanced bridge
vex ex 0 {vsup}
rtp ex inp 10k
rbp inp 0 10k
rtn ex inn 10k
rbn inn 0 10k

* EN starts low for the real wake and is high in the small-signal runs (en_dc)
.param en_dc = 0
ven ens 0 dc {en_dc*vsup} pwl(0 0 1u 0 1.002u {vsup})
rens ens en 500
vrst rsts 0 dc 0 pwl(0 0 0.5u 0 0.502u {vsup} 1.5u {vsup} 1.502u 0)
rrsts rsts rst 500

* amplifier with probe nodes brought out
.subckt akagate_probed vdd vss inp inn ref out en rst o1d o1 o2d o2 outd
xctrl vdd vss en rst rdy pd hold gr pr prb ps psb bal akagate_ctrl
xbias vdd vss pd hold gr ref vbp vfg rdy akagate_bias
xa1 vdd vss inp o2 ref o1d vbp vfg gr pr prb ps psb bal en o1 akagate_fgbuf
xa2 vdd vss inn o1 ref o2d vbp vfg gr pr prb ps psb bal en o2 akagate_fgbuf
xnet vss o1 o2 p n out ref en akagate_rnet
xa3 vdd vss p n outd vbp en akagate_diffamp
cw_o1 o1 vss 60f
cw_o2 o2 vss 60f
cw_out out vss 40f
cw_vbp vbp vdd 80f
cw_vfg vfg vss 80f
.ends akagate_probed

xdut vdd 0 inp inn ref out en rst o1d o1 o2d o2 outd akagate_probed

vprobe1 o1d o1 dc 0 ac 0
iprobe1 0 o1d dc 0 ac 0
vprobe2 o2d o2 dc 0 ac 0
iprobe2 0 o2d dc 0 ac 0
vprobe3 outd out dc 0 ac 0
iprobe3 0 outd dc 0 ac 0

cload out 0 2p
rload out ref 100k

.control
set num_threads=1
save all
let gates = vector(4)
let transfer = vector(2)
let margins = vector(7)
let vx1 = 0
let ix1 = 0

* real reset
tran 2n 10u 0 20n
.include $ROOT/benches/fixture_read.inc
.include $ROOT/build/bench/loop_restart.inc
.include $ROOT/benches/fixture_hold.inc

* cases: 0 A1, 1 A2, 2 A3, then A1 and A2 together read at A1 (3 in phase, 4 antiphase)
* and at A2 (5 in phase, 6 antiphase); voltage injection first, then current injection
* in antiphase the probe that is not read carries the inverted signal
foreach case 0 1 2 3 4 5 6
  foreach run 0 1
    alter vprobe1 acmag = 0
    alter vprobe2 acmag = 0
    alter vprobe3 acmag = 0
    alter iprobe1 acmag = 0
    alter iprobe2 acmag = 0
    alter iprobe3 acmag = 0
    alter vprobe1 acphase = 0
    alter iprobe1 acphase = 0
    alter vprobe2 acphase = 0
    alter iprobe2 acphase = 0
    if $case = 4
      alter vprobe2 acphase = 180
      alter iprobe2 acphase = 180
    end
    if $case = 6
      alter vprobe1 acphase = 180
      alter iprobe1 acphase = 180
    end
    set first = 1
    set second = 0
    set third = 0
    if $case = 1
      set first = 0
      set second = 1
    end
    if $case = 2
      set first = 0
      set third = 1
    end
    if $case > 2
      set second = 1
    end
    if $run = 0
      alter vprobe1 acmag = $first
      alter vprobe2 acmag = $second
      alter vprobe3 acmag = $third
    else
      alter iprobe1 acmag = $first
      alter iprobe2 acmag = $second
      alter iprobe3 acmag = $third
    end
    ac dec 20 1k 1g
    if $case = 1 | $case = 5 | $case = 6
      let vx = v(o2d)
      let ix = i(vprobe2)
    else
      if $case = 2
        let vx = v(outd)
        let ix = i(vprobe3)
      else
        let vx = v(o1d)
        let ix = i(vprobe1)
      end
    end
    if $run = 0
      let vx1 = vx
      let ix1 = ix
    else
      let loopgain = 0 - 1/(1 - 1/(2*(ix1*vx - vx1*ix) + vx1 + ix))
      let magnitude = abs(loopgain)
      let phase = 180 + 180/pi*cph(loopgain)
      meas ac crossing when magnitude=1 fall=1
      meas ac margin find phase at=$&crossing
      let margins[$case] = margin
    end
  end
end

let a1 = vector(3)
let a1[0] = margins[0]
let a1[1] = margins[3]
let a1[2] = margins[4]
let a2 = vector(3)
let a2[0] = margins[1]
let a2[1] = margins[5]
let a2[2] = margins[6]
let pm_a1_deg = vecmin(a1)
let pm_a2_deg = vecmin(a2)
let pm_a3_deg = margins[2]
let pm_a1_alone_deg = margins[0]
let pm_a2_alone_deg = margins[1]
let pm_common_deg = margins[3]
let pm_differential_deg = margins[4]
echo "pm_a1_deg = $&pm_a1_deg"
echo "pm_a2_deg = $&pm_a2_deg"
echo "pm_a3_deg = $&pm_a3_deg"
echo "pm_a1_alone_deg = $&pm_a1_alone_deg"
echo "pm_a2_alone_deg = $&pm_a2_alone_deg"
echo "pm_common_deg = $&pm_common_deg"
echo "pm_differential_deg = $&pm_differential_deg"
* CPU time of the run, read by CI (scripts/bench_cpu.py)
rusage totalcputime
.endc
.end
