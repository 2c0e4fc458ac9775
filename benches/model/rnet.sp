akagate_rnet resistances at the corner, for the model's parameters
* every port held by a source; the return switch on

.include blocks.inc

.param vsup = {vdd}

vo1 o1 0 0.70
vo2 o2 0 0.50
vp p 0 0.30
vn n 0 0.28
vout out 0 0.90
vref ref 0 0.60
vpdb pdb 0 {vsup}

xnet 0 o1 o2 p n out ref pdb akagate_rnet

.control
set num_threads=1
op
* currents into each source's plus terminal; scripts/model_params.py solves for R3, R4, R5
* and the return switch
let i_o1 = i(vo1)
let i_o2 = i(vo2)
let i_p = i(vp)
let i_n = i(vn)
let i_out = i(vout)
let i_ref = i(vref)
echo "i_o1 = $&i_o1"
echo "i_o2 = $&i_o2"
echo "i_p = $&i_p"
echo "i_n = $&i_n"
echo "i_out = $&i_out"
echo "i_ref = $&i_ref"
rusage totalcputime
.endc
.end
