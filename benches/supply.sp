akagate supply current awake and in power-down
* VDD pin current only; the bridge has its own excitation
* the REF source current (output load included) is printed and added in iq_pd_total_na
* the output impedance in power-down comes from a 50 mV step at 60 us in series with the
* load resistor, as the change of V(OUT) over the change of the current into OUT
* the input current is the larger of the two pins' currents, awake and in power-down

.include $ROOT/spice/akagate.sp

.param vsup = {vdd}
.param half = {vsup/2}

vdd vdd 0 {vsup}
vref refs 0 {half}
rref refs ref 100

vex ex 0 {vsup}
rtp ex inp 10k
rbp inp 0 10k
rtn ex inn 10k
rbn inn 0 10k

* awake from 1 us, power-down from 14 us
ven ens 0 pwl(0 0 1u 0 1.002u {vsup} 14u {vsup} 14.002u 0)
rens ens en 500
vrst rsts 0 pwl(0 0 0.5u 0 0.502u {vsup} 1.5u {vsup} 1.502u 0)
rrsts rsts rst 500

vinp inp inp_pin 0
vinn inn inn_pin 0
xdut vdd 0 inp_pin inn_pin ref out en rst akagate

cload out 0 2p
rload out lref 100k
vstep lref ref pwl(0 0 60u 0 60.01u 0.05)

.control
set num_threads=1
save all
tran 5n 70u 0 100n
meas tran ivdd_active avg i(vdd) from=11u to=13u
meas tran ivdd_pd avg i(vdd) from=50u to=60u
meas tran iref_pd avg i(vref) from=50u to=60u
meas tran iref_active avg i(vref) from=11u to=13u
let iq_active_ua = -1e6*ivdd_active
let iq_pd_na = -1e9*ivdd_pd
let iref_pd_na = -1e9*iref_pd
let iref_active_ua = -1e6*iref_active
let iq_pd_total_na = 1e9*(abs(ivdd_pd) + abs(iref_pd))
let vout = v(out) - v(ref)
let iout = (v(lref) - v(out))/100k
meas tran vout_before avg vout from=55u to=60u
meas tran vout_after avg vout from=68u to=70u
meas tran iout_before avg iout from=55u to=60u
meas tran iout_after avg iout from=68u to=70u
let zout_pd_mohm = 1e-6*(vout_after - vout_before)/(iout_after - iout_before)
meas tran iinp_pd avg i(vinp) from=50u to=60u
meas tran iinn_pd avg i(vinn) from=50u to=60u
meas tran iinp_active avg i(vinp) from=11u to=13u
meas tran iinn_active avg i(vinn) from=11u to=13u
let iin_pd_pa = 0.5e12*(abs(iinp_pd) + abs(iinn_pd) + abs(abs(iinp_pd) - abs(iinn_pd)))
let iin_active_pa = 0.5e12*(abs(iinp_active) + abs(iinn_active) + abs(abs(iinp_active) - abs(iinn_active)))
echo "iq_active_ua = $&iq_active_ua"
echo "iq_pd_na = $&iq_pd_na"
echo "iref_pd_na = $&iref_pd_na"
echo "iref_active_ua = $&iref_active_ua"
echo "iq_pd_total_na = $&iq_pd_total_na"
echo "zout_pd_mohm = $&zout_pd_mohm"
echo "iin_pd_pa = $&iin_pd_pa"
echo "iin_active_pa = $&iin_active_pa"

* devices across a voltage at the end of power-down
.include $ROOT/build/bench/supply_vds.inc
echo "pd_devices_over_100mv = $&vds_count"
echo "pd_devices_listed = $&vds_devices"
* CPU time of the run, read by CI (scripts/bench_cpu.py)
rusage totalcputime
.endc
.end
