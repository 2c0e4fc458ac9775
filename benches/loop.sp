akagate loop phase and gain margins from Tian probes at the op-amp outputs and the vfg driver
* the probed top level is generated from the design's netlists (scripts/loop_netlist.py)
* A1 and A2 are probed alone, then together in phase and in antiphase
* the vfg driver is probed with the gates released and with reset held

.include $ROOT/build/bench/loop_top.inc
.include $ROOT/build/bench/loop_nodes.inc
.include $ROOT/benches/fixture.inc
vsense1 sense1 o1 0
vsense2 sense2 o2 0

.param vsup = {vdd}
.param half = {vsup/2}
.param vcm = {half}

vdd vdd 0 {vsup}
vref refs 0 {half}
rref refs ref 100

* balanced bridge, centred on vcm
vbottom bottom 0 {vcm-half}
vex top bottom {vsup}
rtp top inp 10k
rbp inp bottom 10k
rtn top inn 10k
rbn inn bottom 10k

* EN starts low for the real wake and is high in the small-signal runs (en_dc)
.param en_dc = 0
ven ens 0 dc {en_dc*vsup} pwl(0 0 1u 0 1.002u {vsup})
rens ens en 500
vrst rsts 0 dc 0 pwl(0 0 0.5u 0 0.502u {vsup} 1.5u {vsup} 1.502u 0)
rrsts rsts rst 500

xdut vdd 0 inp inn ref out en rst o1d o1 o2d o2 outd vfgd vfgs akagate_probed

vprobe1 o1d o1 dc 0 ac 0
iprobe1 0 o1d dc 0 ac 0
vprobe2 o2d o2 dc 0 ac 0
iprobe2 0 o2d dc 0 ac 0
vprobe3 outd out dc 0 ac 0
iprobe3 0 outd dc 0 ac 0
vprobe4 vfgd vfgs dc 0 ac 0
iprobe4 0 vfgd dc 0 ac 0

cload out 0 2p
rload out ref 100k

.control
set num_threads=1
save all
let gates = vector(4)
let transfer = vector(2)
let margins = vector(9)
let gains = vector(9)
let found = vector(9)
let attop = vector(9)
let boost = vector(2)
* supply, then the largest gate-to-vfg difference with reset held
let levels = vector(2)
let vx1 = 0
let ix1 = 0

* real reset
tran 2n 10u 0 20n
let levels[0] = v(vdd)[0]
.include $ROOT/benches/fixture_read.inc
.include $ROOT/build/bench/loop_restart.inc
.include $ROOT/benches/fixture_hold.inc
let boost[0] = v(xdut.gr)

* cases: 0 A1, 1 A2, 2 A3, then A1 and A2 together read at A1 (3 in phase, 4 antiphase)
* and at A2 (5 in phase, 6 antiphase), then the vfg driver (7 released, 8 reset held);
* voltage injection first, then current injection
* in antiphase the probe that is not read carries the inverted signal
foreach case 0 1 2 3 4 5 6 7 8
  if $case = 8
    * RST high holds the gates on vfg through their reset switches, so the fixture lets go
    let rsthigh = levels[0]
    alter vrst dc = $&rsthigh
    alter rpin1 = 1e15
    alter rpin2 = 1e15
    alter rpin3 = 1e15
    alter rpin4 = 1e15
    alter rfix1 = 1e15
    alter rfix2 = 1e15
    alter rfix3 = 1e15
    alter rfix4 = 1e15
    alter eservo2 gain = 0
    alter eservo4 gain = 0
    op
    let boost[1] = v(xdut.gr)
    let fg = vector(4)
    let fg[0] = v(xdut.xa1.fgp)
    let fg[1] = v(xdut.xa1.fgn)
    let fg[2] = v(xdut.xa2.fgp)
    let fg[3] = v(xdut.xa2.fgn)
    let levels[1] = 1e3*vecmax(abs(fg - v(xdut.vfg)))
  end
  foreach run 0 1
    alter vprobe1 acmag = 0
    alter vprobe2 acmag = 0
    alter vprobe3 acmag = 0
    alter vprobe4 acmag = 0
    alter iprobe1 acmag = 0
    alter iprobe2 acmag = 0
    alter iprobe3 acmag = 0
    alter iprobe4 acmag = 0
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
    set fourth = 0
    if $case = 1
      set first = 0
      set second = 1
    end
    if $case = 2
      set first = 0
      set third = 1
    end
    if $case > 2 & $case < 7
      set second = 1
    end
    if $case > 6
      set first = 0
      set fourth = 1
    end
    if $run = 0
      alter vprobe1 acmag = $first
      alter vprobe2 acmag = $second
      alter vprobe3 acmag = $third
      alter vprobe4 acmag = $fourth
    else
      alter iprobe1 acmag = $first
      alter iprobe2 acmag = $second
      alter iprobe3 acmag = $third
      alter iprobe4 acmag = $fourth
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
        if $case > 6
          let vx = v(vfgd)
          let ix = i(vprobe4)
        else
          let vx = v(o1d)
          let ix = i(vprobe1)
        end
      end
    end
    if $run = 0
      let vx1 = vx
      let ix1 = ix
    else
      let loopgain = 0 - 1/(1 - 1/(2*(ix1*vx - vx1*ix) + vx1 + ix))
      let magnitude = abs(loopgain)
      let phase = 180 + 180/pi*cph(loopgain)

      * phase margin; a failed meas keeps its old value, hence the zero set first
      let crossing = 0
      meas ac crossing when magnitude=1 fall=1
      if crossing > 0
        let found[$case] = 1
        meas ac margin find phase at=$&crossing
        let margins[$case] = margin

        * gain margin where the phase reaches 0 above the crossover, else at 1 GHz
        let above = real(frequency) ge crossing
        let lowest = vecmin(phase*above + 1000*(1 - above))
        if lowest < 0
          let phasezero = 0
          meas ac phasezero when phase=0 fall=1 from=$&crossing
          if phasezero > 0
            meas ac gainzero find magnitude at=$&phasezero
            let gains[$case] = 0 - db(gainzero)
          else
            let found[$case] = 0
          end
        else
          let top = length(frequency) - 1
          let gains[$case] = 0 - db(magnitude[top])
          let attop[$case] = 1
        end
        let gain = gains[$case]
        echo "case $case: unity gain at $&crossing Hz, margins $&margin deg and $&gain dB"
      else
        echo "case $case: no unity-gain crossing of the loop gain from 1 kHz to 1 GHz"
      end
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
let vfg = vector(2)
let vfg[0] = margins[7]
let vfg[1] = margins[8]
let ga1 = vector(3)
let ga1[0] = gains[0]
let ga1[1] = gains[3]
let ga1[2] = gains[4]
let ga2 = vector(3)
let ga2[0] = gains[1]
let ga2[1] = gains[5]
let ga2[2] = gains[6]
let gvfg = vector(2)
let gvfg[0] = gains[7]
let gvfg[1] = gains[8]
let pm_a1_deg = vecmin(a1)
let pm_a2_deg = vecmin(a2)
let pm_a3_deg = margins[2]
let pm_vfg_deg = vecmin(vfg)
let pm_a1_alone_deg = margins[0]
let pm_a2_alone_deg = margins[1]
let pm_common_deg = margins[3]
let pm_differential_deg = margins[4]
let pm_vfg_released_deg = margins[7]
let pm_vfg_held_deg = margins[8]
let gm_a1_db = vecmin(ga1)
let gm_a2_db = vecmin(ga2)
let gm_a3_db = gains[2]
let gm_vfg_db = vecmin(gvfg)
let boost_released_v = boost[0]
let boost_held_v = boost[1]
let gate_to_vfg_held_mv = levels[1]

* a figure is printed only when every case that it takes had a crossing
let ok_a1 = found[0]*found[3]*found[4]
let ok_a2 = found[1]*found[5]*found[6]
let ok_a3 = found[2]
let ok_vfg = found[7]*found[8]*(boost[0] lt levels[0]/2)*(boost[1] gt levels[0]/2)
echo "boost_released_v = $&boost_released_v"
echo "boost_held_v = $&boost_held_v"
echo "gate_to_vfg_held_mv = $&gate_to_vfg_held_mv"
if ok_a1 = 1
  echo "pm_a1_deg = $&pm_a1_deg"
  echo "gm_a1_db = $&gm_a1_db"
else
  echo "pm_a1_deg and gm_a1_db not measured: a case had no crossing"
end
if ok_a2 = 1
  echo "pm_a2_deg = $&pm_a2_deg"
  echo "gm_a2_db = $&gm_a2_db"
else
  echo "pm_a2_deg and gm_a2_db not measured: a case had no crossing"
end
if ok_a3 = 1
  echo "pm_a3_deg = $&pm_a3_deg"
  echo "gm_a3_db = $&gm_a3_db"
else
  echo "pm_a3_deg and gm_a3_db not measured: no crossing"
end
if ok_vfg = 1
  echo "pm_vfg_deg = $&pm_vfg_deg"
  echo "pm_vfg_released_deg = $&pm_vfg_released_deg"
  echo "pm_vfg_held_deg = $&pm_vfg_held_deg"
  echo "gm_vfg_db = $&gm_vfg_db"
else
  echo "pm_vfg_deg and gm_vfg_db not measured: a state had no crossing, or BOOST was not low when released and high when held"
end
echo "pm_a1_alone_deg = $&pm_a1_alone_deg"
echo "pm_a2_alone_deg = $&pm_a2_alone_deg"
echo "pm_common_deg = $&pm_common_deg"
echo "pm_differential_deg = $&pm_differential_deg"
foreach case 0 1 2 3 4 5 6 7 8
  if attop[$case] = 1
    echo "case $case: phase above 0 up to 1 GHz, gain margin taken at 1 GHz"
  end
end
* CPU time of the run, read by CI (scripts/bench_cpu.py)
rusage totalcputime
.endc
.end
