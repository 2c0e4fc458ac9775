akagate_bias VBP current, read for the diode of the difference-stage bench
* run like diffamp_two_stage.sp, from a directory with .spiceinit and diffamp_corner.inc

.include diffamp_corner.inc
.include ../build/spice/akagate_bias.sp

vdd vdd 0 {vsup}
vpd pd 0 pwl(0 {vsup} 1u {vsup} 1.01u 0)
vhold hold 0 0
vboost boost 0 0
vref ref 0 {vsup/2}
xbias vdd 0 pd hold boost ref vbp vfg rdy akagate_bias

.control
set num_threads=1
save v(vbp) v(rdy) @n.xbias.xmpv.nsg13_lv_pmos[ids]
tran 10n 30u
let current = @n.xbias.xmpv.nsg13_lv_pmos[ids]
let late = 0
meas tran late find current at=29u
let ready = 0
meas tran ready find v(rdy) at=29u
if ready < 0.5
  echo "diffamp_vbp_current: the bias did not signal ready"
  quit 1
end
let microamps = late * 1e6
echo "vbp_current_ua = $&microamps"
quit 0
.endc
.end
