akagate_fgbuf loop phase margin, drawn buffer in its own capacitive feedback
* A1 is the buffer under test and A2 its twin, both drawn and wired as in the amplifier:
* each takes Ca from its own output and Cc from the other's, so A1's output drives its own
* Ca, A2's Cc into A2's floating gate, R3 of the difference stage (R4 to REF and R5 to VSS
* beyond it, kit rppd of the network's sizes) and 60 fF of wire
* Tian probes sit at both outputs; A1 is probed alone (A2 closed), and with both probes
* driven in phase and in antiphase; pm_deg is the lowest of the three margins at A1

* floating gates: each gate is held by a noiseless 1 Tohm bench resistor to its
* post-reset voltage (vfg, plates on REF during reset), and a 1e12 H inductor pins its
* DC level against the gate current, open above 1 Hz. Each minus gate's pin follows its
* buffer's output error against REF, because at DC the buffers are open loop.

.param vsup = {vdd}
.param half = {vsup/2}

* bias levels of akagate_bias: vfg is 0.64 REF, within 6 mV of the amplifier's at the three
* corners (0.387 V, 0.347 V and 0.428 V), and the VBP current of akagate_bias alone (2.64 uA,
* 1.24 uA and 4.11 uA) is written as a line through {vdd}
.param vfg_level = {0.64*half}
.param ibias = {2.66e-6 + 11.96e-6*(vsup - 1.2)}

vdd vdd 0 {vsup}
vref refs 0 {half}
rref refs ref 100

* bridge side of each Cs: 5 kohm at mid-supply
vins inss 0 {half}
rins1 inss ins1 5k
rins2 inss ins2 5k

* bias
xbias vbp vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
ibias vbp 0 {ibias}
vvfg vfg 0 {vfg_level}

* switch phase after release: gates open, plates on their inputs, balance open
vgr gr 0 0
vpr pr 0 0
vprb prb 0 {vsup}
vps ps 0 {vsup}
vpsb psb 0 0
vbal bal 0 0
vpdb pdb 0 {vsup}

xa1 vdd 0 ins1 o2 ref o1d vbp vfg gr pr prb ps psb bal pdb o1 akagate_fgbuf
xa2 vdd 0 ins2 o1 ref o2d vbp vfg gr pr prb ps psb bal pdb o2 akagate_fgbuf

* gate fixture
vhold hold 0 {vfg_level}
rfix1 xa1.fgp hold 1e12 noisy=0
rfix2 xa1.fgn hold 1e12 noisy=0
rfix3 xa2.fgp hold 1e12 noisy=0
rfix4 xa2.fgn hold 1e12 noisy=0
rpin1 pin1 hold 1 noisy=0
lpin1 xa1.fgp pin1 1e12
rpin3 pin3 hold 1 noisy=0
lpin3 xa2.fgp pin3 1e12
eservo1 servo1 hold o1 ref 1
rpin2 pin2 servo1 1 noisy=0
lpin2 xa1.fgn pin2 1e12
eservo2 servo2 hold o2 ref 1
rpin4 pin4 servo2 1 noisy=0
lpin4 xa2.fgn pin4 1e12

* loads of each output in the amplifier: wire, R3, and R4 and R5 beyond it
cw_o1 o1 0 60f
cw_o2 o2 0 60f
xr3p o1 p 0 rppd w=1u l=463.5u m=1 b=0
xr4p p ref 0 rppd w=1u l=1854u m=1 b=0
xr5p p 0 0 rppd w=1u l=309u m=1 b=0
xr3n o2 n 0 rppd w=1u l=463.5u m=1 b=0
xr4n n ref 0 rppd w=1u l=1854u m=1 b=0
xr5n n 0 0 rppd w=1u l=309u m=1 b=0

vprobe1 o1d o1 dc 0 ac 0
iprobe1 0 o1d dc 0 ac 0
vprobe2 o2d o2 dc 0 ac 0
iprobe2 0 o2d dc 0 ac 0

.control
set num_threads=1
let margins = vector(3)
let crossings = vector(3)
let vx1 = 0
let ix1 = 0

op
let vout_mv = 1e3*(v(o1d) - v(ref))
let supply_ua = 0.5e6*abs(i(vdd))
echo "vout_mv = $&vout_mv"
echo "supply_ua = $&supply_ua"

* cases: 0 A1 alone, 1 in phase, 2 antiphase; voltage injection first, then current
foreach case 0 1 2
  foreach run 0 1
    alter vprobe1 acmag = 0
    alter iprobe1 acmag = 0
    alter vprobe2 acmag = 0
    alter iprobe2 acmag = 0
    alter vprobe2 acphase = 0
    alter iprobe2 acphase = 0
    set second = 1
    if $case = 0
      set second = 0
    end
    if $case = 2
      alter vprobe2 acphase = 180
      alter iprobe2 acphase = 180
    end
    if $run = 0
      alter vprobe1 acmag = 1
      alter vprobe2 acmag = $second
    else
      alter iprobe1 acmag = 1
      alter iprobe2 acmag = $second
    end
    ac dec 20 1k 1g
    let vx = v(o1d)
    let ix = i(vprobe1)
    if $run = 0
      let vx1 = vx
      let ix1 = ix
    else
      let loopgain = 0 - 1/(1 - 1/(2*(ix1*vx - vx1*ix) + vx1 + ix))
      let magnitude = abs(loopgain)
      let phase = 180 + 180/pi*cph(loopgain)
      unlet crossing
      unlet margin
      meas ac crossing when magnitude=1 fall=1
      meas ac margin find phase at=$&crossing
      let margins[$case] = margin
      let crossings[$case] = crossing
    end
  end
end

let pm_deg = vecmin(margins)
let pm_alone_deg = margins[0]
let pm_common_deg = margins[1]
let pm_differential_deg = margins[2]
let crossing_alone_mhz = crossings[0]/1e6
let crossing_common_mhz = crossings[1]/1e6
echo "pm_deg = $&pm_deg"
echo "pm_alone_deg = $&pm_alone_deg"
echo "pm_common_deg = $&pm_common_deg"
echo "pm_differential_deg = $&pm_differential_deg"
echo "crossing_alone_mhz = $&crossing_alone_mhz"
echo "crossing_common_mhz = $&crossing_common_mhz"
* CPU time of the run, read by CI (scripts/bench_cpu.py)
rusage totalcputime
.endc
.end
