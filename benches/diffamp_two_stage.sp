akagate difference stage alone: three-stage akagate_diffamp against plain two-stage Miller op-amps
* run from a directory that holds the kit's .spiceinit and diffamp_corner.inc, which gives
* the model libraries, .temp, vsup and ibias (the akagate_bias VBP current at that corner)
* every amplifier gets its own copy of akagate_rnet, load, REF resistor and VBP diode

.include diffamp_corner.inc
.include ../build/spice/akagate_diffamp.sp
.include ../build/spice/akagate_rnet.sp

.param half = {vsup/2}

* plain two-stage Miller op-amp with the ports of akagate_diffamp
.subckt two_stage VDD VSS INP INN OUT VBP PDB
+ params: lp=4u wm=20u lm=8u ngm=2 wsrc=60u lsrc=1u ngsrc=30 wsink=30u lsink=2u ngsink=6 cw=45u rzl=5u
xmtail tail VBP VDD VDD sg13_lv_pmos w=20u l=1u ng=10 as=6p ad=6p ps=40.6u pd=40.6u
xminp stage1 INP tail tail sg13_lv_pmos w=80u l={lp} ng=8 as=24p ad=24p ps=160.6u pd=160.6u
xminn mirror INN tail tail sg13_lv_pmos w=80u l={lp} ng=8 as=24p ad=24p ps=160.6u pd=160.6u
xmload stage1 mirror VSS VSS sg13_lv_nmos w={wm} l={lm} ng={ngm} as={0.3u*wm} ad={0.3u*wm} ps={2*wm+0.6u} pd={2*wm+0.6u}
xmdiode mirror mirror VSS VSS sg13_lv_nmos w={wm} l={lm} ng={ngm} as={0.3u*wm} ad={0.3u*wm} ps={2*wm+0.6u} pd={2*wm+0.6u}
xmsource OUT VBP VDD VDD sg13_lv_pmos w={wsrc} l={lsrc} ng={ngsrc} as={0.3u*wsrc} ad={0.3u*wsrc} ps={2*wsrc+0.6u} pd={2*wsrc+0.6u}
xmsink OUT stage1 foot VSS sg13_lv_nmos w={wsink} l={lsink} ng={ngsink} as={0.3u*wsink} ad={0.3u*wsink} ps={2*wsink+0.6u} pd={2*wsink+0.6u}
xmoff foot PDB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3p ad=3p ps=20.6u pd=20.6u
xrz stage1 zero VSS rppd w=1e-6 l={rzl} m=1 b=0
xcc OUT zero cap_cmim w={cw} l={cw} m=1
.ends

* the same with a wide-swing NMOS cascode mirror in the first stage
.subckt two_stage_cascode VDD VSS INP INN OUT VBP PDB
+ params: lp=8u wm=80u lm=8u wc=80u lc=2u wb=4u lb=8u wsrc=120u lsrc=1u ngsrc=60 wsink=60u lsink=2u ngsink=12 cw=45u rzl=5u
xmtail tail VBP VDD VDD sg13_lv_pmos w=20u l=1u ng=10 as=6p ad=6p ps=40.6u pd=40.6u
xminp stage1 INP tail tail sg13_lv_pmos w=80u l={lp} ng=8 as=24p ad=24p ps=160.6u pd=160.6u
xminn mirror INN tail tail sg13_lv_pmos w=80u l={lp} ng=8 as=24p ad=24p ps=160.6u pd=160.6u
xmcasout stage1 vcas lowout VSS sg13_lv_nmos w={wc} l={lc} ng=2 as={0.3u*wc} ad={0.3u*wc} ps={2*wc+0.6u} pd={2*wc+0.6u}
xmcasin mirror vcas lowin VSS sg13_lv_nmos w={wc} l={lc} ng=2 as={0.3u*wc} ad={0.3u*wc} ps={2*wc+0.6u} pd={2*wc+0.6u}
xmload lowout mirror VSS VSS sg13_lv_nmos w={wm} l={lm} ng=2 as={0.3u*wm} ad={0.3u*wm} ps={2*wm+0.6u} pd={2*wm+0.6u}
xmdiode lowin mirror VSS VSS sg13_lv_nmos w={wm} l={lm} ng=2 as={0.3u*wm} ad={0.3u*wm} ps={2*wm+0.6u} pd={2*wm+0.6u}
* cascode bias from one VBP unit into a long NMOS diode
xmcasfeed vcas VBP VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmcasbias vcas vcas footc VSS sg13_lv_nmos w={wb} l={lb} ng=1 as={0.3u*wb} ad={0.3u*wb} ps={2*wb+0.6u} pd={2*wb+0.6u}
xmcasoff footc PDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsource OUT VBP VDD VDD sg13_lv_pmos w={wsrc} l={lsrc} ng={ngsrc} as={0.3u*wsrc} ad={0.3u*wsrc} ps={2*wsrc+0.6u} pd={2*wsrc+0.6u}
xmsink OUT stage1 foot VSS sg13_lv_nmos w={wsink} l={lsink} ng={ngsink} as={0.3u*wsink} ad={0.3u*wsink} ps={2*wsink+0.6u} pd={2*wsink+0.6u}
xmoff foot PDB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3p ad=3p ps=20.6u pd=20.6u
xrz stage1 zero VSS rppd w=1e-6 l={rzl} m=1 b=0
xcc OUT zero cap_cmim w={cw} l={cw} m=1
.ends

* amplifier harness: network, load, REF resistor and VBP diode
.subckt harness vdd o1 o2 refs p n out vbp ibias_value={ibias}
xnet 0 o1 o2 p n out ref vdd akagate_rnet
cw_out out 0 40f
cload out 0 2p
rload out ref 100k
rref refs ref 100
xmvbp vbp vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=3 as=1.8p ad=1.8p ps=12.6u pd=12.6u
ivbp vbp 0 {ibias_value}
cw_vbp vbp vdd 80f
.ends

vdd vdd 0 {vsup}
vref refs 0 {half}

* buffer outputs: common mode vcm, difference vdif (the buffers give up to +/-75 mV)
vcm cm 0 0.25
vdif dif 0 0
bo1 o1 0 v = v(cm) + v(dif)/2
bo2 o2 0 v = v(cm) - v(dif)/2

* an ideal op-amp for the network's own error, the three-stage, and two-stage variants
xhideal vdd o1 o2 refs p_ideal n_ideal out_ideal vbp_ideal harness
eideal outd_ideal 0 p_ideal n_ideal 1e6
xhthree vdd o1 o2 refs p_three n_three out_three vbp_three harness
xthree vdd 0 p_three n_three outd_three vbp_three vdd akagate_diffamp
xhplain vdd o1 o2 refs p_plain n_plain out_plain vbp_plain harness
xplain vdd 0 p_plain n_plain outd_plain vbp_plain vdd two_stage
xhlong vdd o1 o2 refs p_long n_long out_long vbp_long harness
xlong vdd 0 p_long n_long outd_long vbp_long vdd two_stage lp=8u wm=40u lm=16u ngm=4 wsrc=120u ngsrc=60 wsink=60u ngsink=12
xhcascode vdd o1 o2 refs p_cascode n_cascode out_cascode vbp_cascode harness
xcascode vdd 0 p_cascode n_cascode outd_cascode vbp_cascode vdd two_stage_cascode

* Tian probes between each amplifier output and what it drives
vprobe_ideal outd_ideal out_ideal dc 0 ac 0
iprobe_ideal 0 outd_ideal dc 0 ac 0
vprobe_three outd_three out_three dc 0 ac 0
iprobe_three 0 outd_three dc 0 ac 0
vprobe_plain outd_plain out_plain dc 0 ac 0
iprobe_plain 0 outd_plain dc 0 ac 0
vprobe_long outd_long out_long dc 0 ac 0
iprobe_long 0 outd_long dc 0 ac 0
vprobe_cascode outd_cascode out_cascode dc 0 ac 0
iprobe_cascode 0 outd_cascode dc 0 ac 0

.options method=gear reltol=1e-4

.control
set num_threads=1
set amplifiers = ( ideal three plain long cascode )
set looped = ( three plain long cascode )
let failed = 0

foreach vcm 0.25 0.8
  alter vcm dc = $vcm

  * gain from the two static levels of the buffers
  dc vdif -0.075 0.075 0.15
  foreach amp $amplifiers
    let points = length(v(out_{$amp}))
    if points < 2
      echo "diffamp_two_stage: dc sweep of $amp did not finish"
      let failed = 1
    else
      let gain = (v(out_{$amp})[points-1] - v(out_{$amp})[0]) / 0.15
      let error = 100 * (gain/4 - 1)
      echo "{$amp}_gain_error_pct_cm{$vcm} = $&error"
    end
  end

  * loop gain at zero difference, voltage injection then current injection
  alter vdif dc = 0
  foreach amp $looped
    alter vprobe_{$amp} acmag = 1
  end
  ac dec 20 1 1g
  set vplot = $curplot
  foreach amp $looped
    alter vprobe_{$amp} acmag = 0
    alter iprobe_{$amp} acmag = 1
  end
  ac dec 20 1 1g
  foreach amp $looped
    alter iprobe_{$amp} acmag = 0
  end
  foreach amp $looped
    let vx1 = {$vplot}.v(outd_{$amp})
    let ix1 = {$vplot}.i(vprobe_{$amp})
    let vx = v(outd_{$amp})
    let ix = i(vprobe_{$amp})
    let loopgain = 0 - 1/(1 - 1/(2*(ix1*vx - vx1*ix) + vx1 + ix))
    let magnitude = abs(loopgain)
    let phase = 180 + 180/pi*cph(loopgain)
    let lowgain = magnitude[0]
    let crossing = -1
    let margin = -999
    meas ac crossing when magnitude=1 fall=1
    meas ac margin find phase at=$&crossing
    if margin = -999
      echo "diffamp_two_stage: no unity crossing for $amp"
      let failed = 1
    end
    echo "{$amp}_loop_gain_1hz_cm{$vcm} = $&lowgain"
    echo "{$amp}_phase_margin_deg_cm{$vcm} = $&margin"
    echo "{$amp}_crossing_hz_cm{$vcm} = $&crossing"
  end
end

if failed > 0
  echo "diffamp_two_stage: a measurement failed"
  quit 1
end
quit 0
.endc
.end
