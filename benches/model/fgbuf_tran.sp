akagate_fgbuf balance level and slew rate, for the model's parameters
* one buffer with its own output on both feedback plates, so that it closes at unity gain,
* sequenced by the control cells and the bias cell as in the top level (EN at 1 us, RST
* dropped 0.5 us later); the plus input then steps down by 0.25 V and back through 5 kohm

.include blocks.inc

.param vsup = {vdd}
.param half = {vsup/2}
.param tstep = 8u

vdd vdd 0 {vsup}
vref refs 0 {half}
rref refs ref 100

ven ens 0 pwl(0 0 1u 0 1.002u {vsup})
rens ens en 500
vrst rsts 0 pwl(0 0 0.5u 0 0.502u {vsup} 1.5u {vsup} 1.502u 0)
rrsts rsts rst 500

xctrl vdd 0 en rst rdy pd hold gr pr prb ps psb bal akagate_ctrl
xbias vdd 0 pd hold gr ref vbp vfg rdy akagate_bias

vins inss 0 pwl(0 {half} {tstep} {half} {tstep+2n} {half-0.25} {tstep+3u} {half-0.25} {tstep+3u+2n} {half})
rins inss ins 5k
xb vdd 0 ins out ref out vbp vfg gr pr prb ps psb bal en out akagate_fgbuf
xnet 0 out ref p n ref ref en akagate_rnet

* wire loads as in the top level, and the other buffer's share of VBP and vfg
cw_out out 0 60f
cw_vbp vbp vdd 80f
cw_vfg vfg 0 80f
cw_gr gr 0 30f
cw_pr pr 0 40f
cw_prb prb 0 40f
cw_ps ps 0 40f
cw_psb psb 0 50f
cw_bal bal 0 20f
cw_rdy rdy 0 10f
cw_pd pd 0 20f
cw_hold hold 0 10f
cw_en en 0 40f
xtail2 0 vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=10 m=1 as=6p ad=6p ps=40.6u pd=40.6u
xsrc2 0 vbp vdd vdd sg13_lv_pmos w=60u l=1u ng=30 m=1 as=18p ad=18p ps=120.6u pd=120.6u
xtail3 0 vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=10 m=1 as=6p ad=6p ps=40.6u pd=40.6u
xsrc3 0 vbp vdd vdd sg13_lv_pmos w=60u l=1u ng=30 m=1 as=18p ad=18p ps=120.6u pd=120.6u
xgate2 vfg 0 cap_cmim w=208u l=208u m=1
xgate3 vfg 0 cap_cmim w=208u l=208u m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(gr) v(rdy)
tran 2n 14u 0 20n
wrdata fgbuf_tran.dat v(out) v(gr) v(rdy)
rusage totalcputime
.endc
.end
