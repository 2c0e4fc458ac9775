akagate_fgbuf dc gain, gate capacitance and supply current, for the model's parameters
* the bias cell supplies VBP and vfg; the difference network loads the output
* the gates are driven in antiphase through 1 F and pinned at DC through 1e9 H: the plus gate
* at vfg, the minus gate on a servo that holds the output at REF, so the response is
* gate-referred; the servo is off in the reset state, where both gates sit on vfg
* the plates stay on REF, so no drive reaches the output through Ca and Cc

.include blocks.inc

.param vsup = {vdd}
.param half = {vsup/2}
.param active = 1
.param enable = 1

vdd vdd 0 {vsup}
vddb vddb 0 {vsup}
vref refs 0 {half}
rref refs ref 100

vpd pd 0 {vsup*(1-enable)}
vhold hold 0 0
vboost boost 0 {vsup*(1-active)}
xbias vddb 0 pd hold boost ref vbp vfg rdy akagate_bias

* switch phases: gates and balance released (active = 1) or reset (active = 0)
vgr gr 0 {vsup*(1-active)}
vpr pr 0 {vsup}
vprb prb 0 0
vps ps 0 0
vpsb psb 0 {vsup}
vbal bal 0 {vsup*(1-active)}
vpdb pdb 0 {vsup*enable}

vins inss 0 {half}
rins inss ins 5k
xb vdd 0 ins out ref out vbp vfg gr pr prb ps psb bal pdb out akagate_fgbuf
xnet 0 out ref p n ref ref pdb akagate_rnet
cw_out out 0 60f

* gate drive
eservo servo vfg out ref {active}
lgp xb.fgp vfg 1e9
lgn xb.fgn servo 1e9
cgp drivep xb.fgp 1
cgn driven xb.fgn 1
vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac 0.5 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* released: open-loop dc gain and supply current
op
let i_active = -i(vdd)
echo "i_active = $&i_active"
ac dec 10 10 100
let h_re = real(v(out))
let h_im = imag(v(out))
wrdata fgbuf_open.dat h_re h_im
* reset: gate capacitance from the drive current
alterparam active = 0
reset
ac dec 5 1k 100k
let c_re = real(i(vdrivep))
let c_im = imag(i(vdrivep))
wrdata fgbuf_gate.dat c_re c_im
* power-down: supply current with the bias off and the switches in reset
alterparam enable = 0
reset
op
let i_down = -i(vdd)
echo "i_down = $&i_down"
rusage totalcputime
.endc
.end
