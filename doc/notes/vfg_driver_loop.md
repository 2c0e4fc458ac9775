# vfg driver loop

The vfg driver in akagate_bias is a two-stage op-amp. Its input MI1 takes the level VR, its input MI2 senses VFGD, and MI3 to MI8 mirror the pair's drain currents to XG2, the gate of the PMOS output device MPASS. MNS sinks the output at all times, and MNSB adds a boosted sink while BOOST is high. RZ and CC compensate the loop from VFGD to the MPASS gate. VFGD drives the VFG port through RISO (1 kohm), so the gate load of about 260 pF sits behind that resistor while reset is held.

## Loop bench

The only place where this loop can be opened is the sense wire into the gate of MI2, which is inside the cell. The loop bench therefore simulates a probed copy of the top level, build/bench/loop_top.inc, typed out by scripts/loop_netlist.py from spice/akagate.sp and build/spice/akagate_bias.sp. In that copy the bias instance is akagate_bias_probed, whose MI2 gate is moved to a port VFGS and whose VFGD is brought out as a port. A Tian probe sits between VFGD (driving side) and VFGS (sense side), with the same voltage and current injection and loop-gain formula as the probes at the outputs of A1, A2 and A3.

The driver is measured in two states:

| State | RST | Gates | BOOST | How the bench gets there |
|---|---|---|---|---|
| released | low | released, held by the gate fixture | low | the small-signal operating point after the real wake |
| reset held | high | on VFG through their reset switches | high | DC value of the RST source raised to the supply, rpin1 to rpin4 and rfix1 to rfix4 set to 1e15 ohm, servo gains set to 0, operating point solved again |

pm_vfg_deg is the lower of pm_vfg_released_deg and pm_vfg_held_deg, and gm_vfg_db the lower of the two gain margins. The bench prints them only when both states cross unity gain between 1 kHz and 1 GHz and BOOST reads low when released and high when held. It also prints boost_released_v, boost_held_v and gate_to_vfg_held_mv (the largest gate-to-VFG difference with reset held) so that the held state can be checked in the log. The gain margin is the loop gain in dB where the phase reaches 0 above the crossover, as a positive number. Where the phase stays above 0 up to 1 GHz, the margin is taken at 1 GHz and the log says so for that case.

## Margins

The phase_margin_vfg row needs at least 55 degrees at tt, slow and fast. Each figure below is from the loop bench, with the bench's default common mode (half the supply).

The figures are from akagate_bias with vfg taken from a divider of REF and the boost devices switched at their gates. Command: `signoff sim signoff/akagate.toml loop --corner tt,slow,fast -j 2`.

| Corner | Released PM | Released GM | Released crossing | Held PM | Held GM | Held crossing |
|---|---|---|---|---|---|---|
| tt | 65.0 deg | 11.0 dB | 1.09 MHz | 71.4 deg | 34.2 dB | 0.98 MHz |
| slow | 63.1 deg | 9.6 dB | 0.84 MHz | 76.7 deg | 33.5 dB | 0.90 MHz |
| fast | 75.0 deg | 19.5 dB | 1.35 MHz | 69.5 deg | 34.4 dB | 1.18 MHz |

At slow with the bridge common mode at 0.25 V and 0.8 V (`signoff sim signoff/akagate.toml loop --corner slow --at vcm=0.25,0.8 -j 2`), pm_vfg_deg was 63.1 deg and gm_vfg_db 9.6 dB at both ends, with the held state at 76.7 deg.

The earlier akagate_bias (VR from a replica, boost through series switches) gave, with the same command:

| Corner | Released PM | Released GM | Held PM | Held GM |
|---|---|---|---|---|
| tt | 64.3 deg | 9.7 dB | 73.9 deg | 37.7 dB |
| slow | 60.6 deg | 8.0 dB | 77.5 deg | 37.7 dB |
| fast | 65.4 deg | 10.7 dB | 73.3 deg | 37.8 dB |

With the REF divider the released state is the worse one at tt and slow and the held state at fast. With the earlier cell the released state was the worse one at every corner. Every state meets 55 degrees, so no change of RZ, CC or the boost sink was made. The released gain margin at slow (9.6 dB, and 8.0 dB with the earlier cell) is the smallest gain margin that the loop bench prints.

## vfg settling

With the REF divider, the wake bench printed vfg_err_mv of 0.51 mV at tt, 0.04 mV at slow and 0.56 mV at fast (`signoff sim signoff/akagate.toml wake --corner tt,slow,fast -j 2 --samples 0`), against the vfg_settled limit of 2 mV.
