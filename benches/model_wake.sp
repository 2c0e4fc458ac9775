akagate wake-up of the transistors or of the model, for the model bench
* dut.inc, written beside the deck by scripts/model_bench.py, holds the corner, the cells and
* the subcircuit akagate_dut: either the transistor top level or the model with the control cells

.include dut.inc

.param vsup = {vdd}
.param half = {vsup/2}
.param vdiff = 0.015
.param rplus = {10k*(half+vdiff)/(half-vdiff)}
.param ten = 1u

vdd vdd 0 {vsup}
vref refs 0 {half}
rref refs ref 100

* bridge on its own excitation, 5 kohm at each input
vex ex 0 {vsup}
rtp ex inp 10k
rbp inp 0 {rplus}
rtn ex inn 10k
rbn inn 0 10k

* EN and RST through 500 ohm with 2 ns edges, RST dropped 0.5 us after EN
ven ens 0 pwl(0 0 {ten} 0 {ten+2n} {vsup})
rens ens en 500
vrst rsts 0 pwl(0 0 {ten-0.5u} 0 {ten-0.5u+2n} {vsup} {ten+0.5u} {vsup} {ten+0.5u+2n} 0)
rrsts rsts rst 500

xdut vdd 0 inp inn ref out en rst akagate_dut

cload out 0 2p
rload out ref 100k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(ref) v(inp) v(inn)
tran 2n 13u 0 20n
let vo = v(out) - v(ref)
let vi = v(inp) - v(inn)
wrdata wake_plus.dat vo vi
alterparam vdiff = -0.015
reset
tran 2n 13u 0 20n
let vo = v(out) - v(ref)
let vi = v(inp) - v(inn)
wrdata wake_minus.dat vo vi
rusage totalcputime
.endc
.end
