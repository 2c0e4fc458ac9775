akagate supply current awake and in power-down
* VDD pin current only; the bridge has its own excitation
* the REF source current (output load included) is printed and added in iq_pd_total_na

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

xdut vdd 0 inp inn ref out en rst akagate

cload out 0 2p
rload out ref 100k

.control
set num_threads=1
save all
tran 5n 60u 0 100n
meas tran ivdd_active avg i(vdd) from=11u to=13u
meas tran ivdd_pd avg i(vdd) from=50u to=60u
meas tran iref_pd avg i(vref) from=50u to=60u
meas tran iref_active avg i(vref) from=11u to=13u
let iq_active_ua = -1e6*ivdd_active
let iq_pd_na = -1e9*ivdd_pd
let iref_pd_na = -1e9*iref_pd
let iref_active_ua = -1e6*iref_active
let iq_pd_total_na = 1e9*(abs(ivdd_pd) + abs(iref_pd))
echo "iq_active_ua = $&iq_active_ua"
echo "iq_pd_na = $&iq_pd_na"
echo "iref_pd_na = $&iref_pd_na"
echo "iref_active_ua = $&iref_active_ua"
echo "iq_pd_total_na = $&iq_pd_total_na"

* devices across a voltage at the end of power-down
.include $ROOT/build/bench/supply_vds.inc
echo "pd_devices_over_100mv = $&vds_count"
echo "pd_devices_listed = $&vds_devices"
* CPU time of the run, read by CI (scripts/bench_cpu.py)
rusage totalcputime
.endc
.end
