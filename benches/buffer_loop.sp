akagate_fgbuf loop phase margin, drawn buffer alone in its own capacitive feedback
* the Tian probe sits between the buffer output and everything that it drives:
* its own Ca (FB, through the plate switch), the other buffer's Cc (16 pF into that
* buffer's floating gate, taken as AC ground, without the series resistance of that
* buffer's plate switch), R3 of the difference stage into A3's plus input (R4 to REF,
* R5 to VSS) and 60 fF of wire
* OTHER is run quiet (at REF) and tied to the output (in phase, both minus-gate plates
* moving); pm_deg is the lower margin

* floating gates: each gate is held by a noiseless 1 Tohm bench resistor to its
* post-reset voltage (vfg, plates on REF during reset), and a 1e12 H inductor pins its
* DC level against the gate current, open above 1 Hz. The minus gate's pin follows the
* output error against REF, because at DC the buffer is open loop.

.param vsup = {vdd}
.param half = {vsup/2}

* bias levels of akagate_bias at the three corners (tt 0.331 V and 2.64 uA, slow
* 0.220 V and 1.24 uA, fast 0.450 V and 4.11 uA), from bias-only transients; the
* locked corners differ in supply, so both are written as lines through {vdd}
.param vfg_level = {0.3323 + 0.958*(vsup - 1.2)}
.param ibias = {2.66e-6 + 11.96e-6*(vsup - 1.2)}

vdd vdd 0 {vsup}
vref refs 0 {half}
rref refs ref 100

* bridge side of Cs: both legs of 10 kohm from VDD, 5 kohm seen
vins inss 0 {half}
rins inss ins 5k

* bias
xbias vbp vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=3 as=1.8p ad=1.8p ps=12.6u pd=12.6u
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

xdut vdd 0 ins other ref o1d vbp vfg gr pr prb ps psb bal pdb o1 akagate_fgbuf

* gate fixture
vhold hold 0 {vfg_level}
rfixp xdut.fgp hold 1e12 noisy=0
rfixn xdut.fgn hold 1e12 noisy=0
rpinp pinp hold 1 noisy=0
lpinp xdut.fgp pinp 1e12
eservo servo hold o1 ref 1
rpinn pinn servo 1 noisy=0
lpinn xdut.fgn pinn 1e12

* loads of the output in the amplifier
cw_o1 o1 0 60f
ccother o1 0 16p
rr3 o1 p 120k
rr4 p ref 480k
rr5 p 0 80k

* OTHER: quiet at REF, or tied to the output
rtie other o1 1e12
rquiet other ref 1m

vprobe o1d o1 dc 0 ac 0
iprobe 0 o1d dc 0 ac 0

.control
set num_threads=1
let margins = vector(2)
let crossings = vector(2)
let vx1 = 0
let ix1 = 0

op
let vout_mv = 1e3*(v(o1d) - v(ref))
let itail_ua = 1e6*abs(i(vdd))
echo "vout_mv = $&vout_mv"
echo "supply_ua = $&itail_ua"

* case 0: OTHER quiet, case 1: OTHER tied; voltage injection first, then current injection
foreach case 0 1
  if $case = 1
    alter rtie = 1m
    alter rquiet = 1e12
  end
  foreach run 0 1
    alter vprobe acmag = 0
    alter iprobe acmag = 0
    if $run = 0
      alter vprobe acmag = 1
    else
      alter iprobe acmag = 1
    end
    ac dec 20 1k 1g
    let vx = v(o1d)
    let ix = i(vprobe)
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
      let crossings[$case] = crossing
    end
  end
end

let pm_deg = vecmin(margins)
let pm_quiet_deg = margins[0]
let pm_tied_deg = margins[1]
let crossing_quiet_mhz = crossings[0]/1e6
let crossing_tied_mhz = crossings[1]/1e6
echo "pm_deg = $&pm_deg"
echo "pm_quiet_deg = $&pm_quiet_deg"
echo "pm_tied_deg = $&pm_tied_deg"
echo "crossing_quiet_mhz = $&crossing_quiet_mhz"
echo "crossing_tied_mhz = $&crossing_tied_mhz"
* CPU time of the run, read by CI (scripts/bench_cpu.py)
rusage totalcputime
.endc
.end
