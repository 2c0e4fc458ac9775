akagate_fgbuf closed-loop response at unity gain, for the model's parameters
* the bias cell supplies VBP and vfg; the difference network loads the output
* both feedback plates sit on the buffer's own output and the plus plate on the drive, so
* that the loop closes through Ca and Cc as in the amplifier; the gates are pinned at DC
* through 1e9 H, the plus gate at vfg and the minus gate on a servo that holds the output
* at REF, and float above 1 Hz
* the drive is stiff, so that the response is the loop's alone and not the input network's

.include blocks.inc

.param vsup = {vdd}
.param half = {vsup/2}

vdd vdd 0 {vsup}
vddb vddb 0 {vsup}
vref refs 0 {half}
rref refs ref 100

vpd pd 0 0
vhold hold 0 0
vboost boost 0 0
xbias vddb 0 pd hold boost ref vbp vfg rdy akagate_bias

* switch phases: gates and balance released, plates on their signals
vgr gr 0 0
vpr pr 0 0
vprb prb 0 {vsup}
vps ps 0 {vsup}
vpsb psb 0 0
vbal bal 0 0
vpdb pdb 0 {vsup}

vins ins 0 dc {half} ac 1
xb vdd 0 ins out ref out vbp vfg gr pr prb ps psb bal pdb out akagate_fgbuf
xnet 0 out ref p n ref ref pdb akagate_rnet
cw_out out 0 60f

eservo servo vfg out ref 1
lgp xb.fgp vfg 1e9
lgn xb.fgn servo 1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 20 1k 100meg
let g_re = real(v(out))
let g_im = imag(v(out))
wrdata fgbuf_loop.dat g_re g_im
rusage totalcputime
.endc
.end
