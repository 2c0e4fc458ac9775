akagate duty-cycled record of the Verilog-A model, 100 wakes with the bridge moved between them
* dut.inc and cycles.inc are written beside the deck by scripts/model_records.py: dut.inc holds
* the corner, the cells and akagate_dut, cycles.inc the bridge levels vset, the period, the
* EN high time and .param tstop

.include dut.inc
.include cycles.inc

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

* EN and RST through 500 ohm with 2 ns edges in every period, RST raised 0.5 us before EN
* and dropped 0.5 us after it
ven ens 0 pulse(0 {vsup} {ten} 2n 2n {high-2n} {period})
rens ens en 500
vrst rsts 0 pulse(0 {vsup} {ten-0.5u} 2n 2n {1u-2n} {period})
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
wrdata duty_cycle.dat vo vi
rusage totalcputime
.endc
.end
