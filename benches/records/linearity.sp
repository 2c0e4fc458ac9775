akagate linearity of the Verilog-A model, bridge stepped across +/-15 mV after one wake
* dut.inc and steps.inc are written beside the deck by scripts/model_records.py: dut.inc holds
* the corner, the cells and akagate_dut, steps.inc the staircase vset and .param tstop

.include dut.inc
.include steps.inc

.param vsup = {vdd}
.param half = {vsup/2}
.param ten = 1u

vdd vdd 0 {vsup}
vref refs 0 {half}
rref refs ref 100

* bridge on its own excitation, 5 kohm at each input; the thermistor is a conductance that
* follows vset, the bridge's differential level in volts
vex ex 0 {vsup}
rtp ex inp 10k
bbp inp 0 i = v(inp)*({half}-v(set))/(10k*({half}+v(set)))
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
set numdgt=12
save v(out) v(ref) v(inp) v(inn)
tran 2n $&tstop 0 20n
let vo = v(out) - v(ref)
let vi = v(inp) - v(inn)
wrdata linearity.dat vo vi
rusage totalcputime
.endc
.end
