akagate_diffamp open-loop response, for the model's parameters
* the bias cell supplies VBP; the difference network and the output load sit as in the top
* level, with the buffer outputs held at REF
* the minus input is held at AC ground through 1 F and pinned at DC through 1e9 H on a servo
* that holds the output at REF; the plus input carries the drive

.include blocks.inc

.param vsup = {vdd}
.param half = {vsup/2}
.param enable = 1

vdd vdd 0 {vsup}
vddb vddb 0 {vsup}
vref refs 0 {half}
rref refs ref 100

vpd pd 0 {vsup*(1-enable)}
vhold hold 0 0
vboost boost 0 0
xbias vddb 0 pd hold boost ref vbp vfg rdy akagate_bias
cw_vfg vfg 0 80f
vpdb pdb 0 {vsup*enable}

* plus input at the level that the network gives it
vo1 o1 0 {half}
vo2 o2 0 {half}
xnet 0 o1 o2 p n out ref pdb akagate_rnet
vdrive drive 0 dc 0 ac 1
eplus inp drive p 0 1
xa3 vdd 0 inp n out vbp pdb akagate_diffamp
* the network's plus node follows the drive only at DC: it is loaded, not driven
cw_p p 0 10f
cw_n n 0 10f

eservo servo p out ref 1
lminus n servo 1e9
cminus n 0 1

cload out 0 2p
rload out ref 100k
cw_out out 0 40f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let i_active = -i(vdd)
echo "i_active = $&i_active"
ac dec 20 10 1g
let h_re = real(v(out))
let h_im = imag(v(out))
wrdata diffamp_open.dat h_re h_im
alterparam enable = 0
reset
op
let i_down = -i(vdd)
echo "i_down = $&i_down"
rusage totalcputime
.endc
.end
