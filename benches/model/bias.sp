akagate_bias start and ready delay, for the model's parameters
* the bias cell with the gate loads of the tails and output sources on VBP and the four
* floating gates on VFG; EN rises at 1 us, HOLD falls 0.5 us later, and BOOST stays high
* until 5 us, after bias-ready, as gr does until the release

.include blocks.inc

.param vsup = {vdd}
.param half = {vsup/2}

vdd vdd 0 {vsup}
vddl vddl 0 {vsup}
vref refs 0 {half}
rref refs ref 100

vpd pds 0 pwl(0 {vsup} 1u {vsup} 1.002u 0)
rpd pds pd 500
vhold holds 0 pwl(0 {vsup} 1.5u {vsup} 1.502u 0)
rhold holds hold 500
vboost boosts 0 pwl(0 {vsup} 5u {vsup} 5.002u 0)
rboost boosts boost 500

xbias vdd 0 pd hold boost ref vbp vfg rdy akagate_bias

* VBP loads: two buffer tails and output sources, difference-stage tail and source, on a
* supply of their own so that VDD carries the bias cell's current alone
xtail1 0 vbp vddl vddl sg13_lv_pmos w=20u l=1u ng=10 m=1 as=6p ad=6p ps=40.6u pd=40.6u
xtail2 0 vbp vddl vddl sg13_lv_pmos w=20u l=1u ng=10 m=1 as=6p ad=6p ps=40.6u pd=40.6u
xtail3 0 vbp vddl vddl sg13_lv_pmos w=20u l=1u ng=10 m=1 as=6p ad=6p ps=40.6u pd=40.6u
xsrc1 0 vbp vddl vddl sg13_lv_pmos w=60u l=1u ng=30 m=1 as=18p ad=18p ps=120.6u pd=120.6u
xsrc2 0 vbp vddl vddl sg13_lv_pmos w=60u l=1u ng=30 m=1 as=18p ad=18p ps=120.6u pd=120.6u
xsrc3 0 vbp vddl vddl sg13_lv_pmos w=60u l=1u ng=30 m=1 as=18p ad=18p ps=120.6u pd=120.6u
* VFG load: the four floating gates through their reset switches
xgate1 vfg 0 cap_cmim w=208u l=208u m=1
xgate2 vfg 0 cap_cmim w=208u l=208u m=1
xgate3 vfg 0 cap_cmim w=208u l=208u m=1
xgate4 vfg 0 cap_cmim w=208u l=208u m=1
cw_vbp vbp vdd 80f
cw_vfg vfg 0 80f
cw_rdy rdy 0 10f

* bench mirror: unit device on VBP
xmirror mirror vbp vddl vddl sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmirror mirror 0 {half}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vmirror) v(rdy) v(vfg) v(ref) i(vdd)
tran 5n 8u 0 20n
let mirror = abs(i(vmirror))
let supply = -i(vdd)
wrdata bias.dat mirror v(rdy) v(vfg) v(ref) supply
rusage totalcputime
.endc
.end
