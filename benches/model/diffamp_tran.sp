akagate_diffamp closed-loop response and slew rate in place, for the model's parameters
* the difference stage with its network and output load
* AC: the buffer outputs sit 75 mV apart, as at the end of a wake from the bridge at
* +15 mV, and carry the drive in antiphase
* transient: the buffer outputs step apart by 0.3 V and back, so that the output is driven
* to both ends of its swing

.include blocks.inc

.param vsup = {vdd}
.param half = {vsup/2}

vdd vdd 0 {vsup}
vref refs 0 {half}
rref refs ref 100

vpd pd 0 0
vhold hold 0 0
vboost boost 0 0
xbias vdd 0 pd hold boost ref vbp vfg rdy akagate_bias
cw_vfg vfg 0 80f
vpdb pdb 0 {vsup}

vo1 o1s 0 dc {half+0.0375} ac 0.5 pwl(0 {half-0.075} 3u {half-0.075} 3.002u {half+0.075} 10u {half+0.075} 10.002u {half-0.075})
ro1 o1s o1 100
vo2 o2s 0 dc {half-0.0375} ac 0.5 180 pwl(0 {half+0.075} 3u {half+0.075} 3.002u {half-0.075} 10u {half-0.075} 10.002u {half+0.075})
ro2 o2s o2 100
xnet 0 o1 o2 p n out ref pdb akagate_rnet
xa3 vdd 0 p n out vbp pdb akagate_diffamp
cw_p p 0 10f
cw_n n 0 10f

cload out 0 2p
rload out ref 100k
cw_out out 0 40f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
ac dec 20 1k 10meg
let g_re = real(v(out))
let g_im = imag(v(out))
wrdata diffamp_loop.dat g_re g_im
save v(out)
tran 1n 17u 0 10n
wrdata diffamp_tran.dat v(out)
rusage totalcputime
.endc
.end
