# Corner crossings

CI judges Akagate at the locked corners tt, slow and fast. The specification's supply and temperature ranges, and the passives' corners that move independently of the transistors', also allow the four crossings below. Each block's shortest bench was run once at each crossing, outside CI, on the schematic netlists with nominal devices (`--samples 0`). The wake runs were made after the ready timer was lengthened (see the wake section), and the others before it, on netlists that are otherwise the same.

| Crossing | Devices | VDD | Temperature | res, cap, hbt |
|---|---|---|---|---|
| A, fast and hot at low supply | ff | 1.08 V | 85 C | bcs |
| B, slow and hot at low supply | ss | 1.08 V | 85 C | wcs |
| C, passives against slow transistors | ss | 1.08 V | -40 C | bcs |
| D, passives against fast transistors | ff | 1.32 V | 85 C | wcs |

Slow and cold is the slow corner itself. The design contains no HBT, so the hbt corner has no effect and was set with res and cap. The diode models follow the devices' corner.

A and B are locked corners with one value changed through `--at`. C and D change the passives' corner, which `--at` cannot reach, so they were run from a scratch configuration (/tmp/cross/cross.toml, not part of the project). It is a copy of signoff/akagate.toml whose include line names the limits file by its absolute path, with two corners added, so that it holds five:

```
[[corner]]
name = "ss_bcs"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_wcs"
process = "ff"
vdd = 1.32
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
```

Every command was run from the worktree root, so that $ROOT and the deck paths resolve to the project, and each had `--out` pointing to a scratch folder. The run decks were read to check that each crossing took the intended model sections (for example mos_ss, res_bcs and cap_bcs with .temp -40 and vdd=1.08 at C).

The limits below are those of the rows that judge each figure in CI. Where a row has its own corners or common-mode points, `--corner` and `--at` put it at the crossing instead.

## Bias

| Figure | Row | Limit | A | B | C | D |
|---|---|---|---|---|---|---|
| startup_bias.t_start_us | bias_start_up_slow_ramp | at most 5 us | 0 | 0 | 0 | 0 |
| startup_bias.iref_error_pct | bias_current_slow_ramp | at most 10 % | 0.93 | 0.036 | 0.0019 | 1.05 |
| startup_bias.injector_vsg_mv | injector_off_slow_ramp | at most 100 mV | 4.68 | 4.14 | 6.23 | 7.63 |
| startup.t_start_us | bias_start_up | at most 5 us | 0.398 | 0.826 | 0.469 | 0.357 |
| startup.iref_error_pct | bias_current | at most 10 % | 0.93 | 0.037 | 0.0021 | 1.04 |
| startup.injector_vsg_mv | injector_off | at most 100 mV | 4.68 | 4.14 | 6.23 | 7.63 |
| startup.iref_ua | none | | 1.158 | 0.767 | 0.427 | 1.172 |

Every row was met. A t_start_us of 0 means that the bias current was within 10 % of its design value when the 1 ms VDD ramp ended.

```
signoff sim signoff/akagate.toml startup_bias --corner fast --at vdd=1.08 --samples 0 -j 1
signoff sim signoff/akagate.toml startup_bias --corner slow --at temp=85 --samples 0 -j 1
signoff sim /tmp/cross/cross.toml startup_bias --corner ss_bcs --samples 0 -j 1
signoff sim /tmp/cross/cross.toml startup_bias --corner ff_wcs --samples 0 -j 1
```

The startup bench was run with the same four commands, with startup in place of startup_bias.

## Gain path

These figures cover akagate_fgbuf, akagate_rnet and the whole gain path. The gain bench runs at its default common mode of VDD/2, and gain_cm at 0.25 V and 0.8 V.

| Figure | Row | Limit | A | B | C | D |
|---|---|---|---|---|---|---|
| gain.gain_db | gain_1k | 25.7 dB to 26.3 dB | 25.941 | 25.945 | 25.955 | 25.949 |
| gain_cm.gain_db, 0.25 V | gain_cm | 25.5 dB to 26.5 dB | 25.915 | 25.922 | 25.943 | 25.930 |
| gain_cm.gain_db, 0.8 V | gain_cm | 25.5 dB to 26.5 dB | 25.930 | 25.946 | 25.951 | 25.945 |
| gain_cm.gate_min_mv, 0.25 V | gate_floor | at least 100 mV | 157.8 | 157.7 | 154.5 | 153.5 |
| gain_cm.fixture_error_pct, 0.25 V | fixture_transfer | at most 2 % | 0.203 | 0.012 | 0.037 | 0.233 |
| gain_cm.fixture_error_pct, 0.8 V | fixture_transfer | at most 2 % | 0.059 | 0.044 | 0.008 | 0.251 |

Every row was met. The gain bench also prints fixture_error_pct at VDD/2 (35 % to 406 % at the crossings), where the plates barely step on release and the ratio means nothing, as the deck notes. No row judges it there.

```
signoff sim signoff/akagate.toml gain --corner fast --at vdd=1.08 --samples 0 -j 1
signoff sim signoff/akagate.toml gain_cm --corner fast --at vdd=1.08 --at vcm=0.25 --samples 0 -j 1
signoff sim signoff/akagate.toml gain --corner slow --at temp=85 --samples 0 -j 1
signoff sim signoff/akagate.toml gain_cm --corner slow --at temp=85 --at vcm=0.25 --samples 0 -j 1
signoff sim /tmp/cross/cross.toml gain --corner ss_bcs --samples 0 -j 1
signoff sim /tmp/cross/cross.toml gain_cm --corner ss_bcs --at vcm=0.25 --samples 0 -j 1
signoff sim /tmp/cross/cross.toml gain --corner ff_wcs --samples 0 -j 1
signoff sim /tmp/cross/cross.toml gain_cm --corner ff_wcs --at vcm=0.25 --samples 0 -j 1
```

The 0.8 V runs used `--at vcm=0.8`. Rows with points of their own (gain_hot_low_supply, gain_cm_hot_low_supply, gate_floor_hot_low_supply and gain_fast_common_mode) were also run at those points on each crossing's corner, and all were met.

## Loops

These figures cover akagate_diffamp, the stability of the two input buffers and the vfg driver in akagate_bias. They are from the input buffers as extracted from their layout, as CI judges the rows. C and D are the own corners ss_bcs and ff_wcs of signoff/akagate.toml, where CI also judges every row without its own corners.

| Figure | Row | Limit | A | B | C | D |
|---|---|---|---|---|---|---|
| loop.pm_a1_deg | phase_margin_a1 | at least 55 deg | 60.95 | 64.84 | 51.89 | 68.78 |
| loop.pm_a2_deg | phase_margin_a2 | at least 55 deg | 60.96 | 64.85 | 51.89 | 68.78 |
| loop.pm_a3_deg | phase_margin_a3 | at least 55 deg | 68.13 | 74.94 | 76.40 | 68.76 |
| loop.pm_vfg_deg | phase_margin_vfg | at least 55 deg | 69.22 | 68.37 | 60.68 | 73.53 |
| loop.gm_vfg_db | none | | 18.83 | 12.09 | 9.37 | 23.32 |

phase_margin_a1 and phase_margin_a2 are missed at C, and both stand in signoff/pending. The margin is set by the common-mode loop of the buffer pair, which crosses at 1.67 MHz there with 51.9 deg; in antiphase the pair has 61.2 deg and A1 alone 85.3 deg. On the schematic buffers the same corner gives 56.4 deg, so the extracted wiring costs about 4.5 deg. With bcs passives the 3 pF Miller capacitor and the zero resistor RZ (rppd, 1 um by 60 um) are both at their low ends while the ss devices put the output pole low, so the zero no longer sits on that pole.

```
signoff sim signoff/akagate.toml loop --corner fast --at vdd=1.08 --samples 0
signoff sim signoff/akagate.toml loop --corner slow --at temp=85 --samples 0
signoff sim signoff/akagate.toml loop --corner ss_bcs,ff_wcs --samples 0
```

### Attempts at C

Each attempt changed akagate_fgbuf's schematic and its Magic script together, passed DRC and LVS in signoff/akagate_fgbuf.toml, and was judged with the loop, model and wake benches on the extracted buffers at all five corners (`--samples 0`). A longer zero resistor moves the zero back toward the output pole, and it fits below the second stage when drawn 0.5 um wide. Each one restored some margin, and each broke model_agreement, a row that holds with the resistor as built (4.4 % at tt, 8.8 % at slow, 2.6 % at fast).

| RZ (rppd) | pm_a1 at C | Worst pm_a1 elsewhere | model_agreement | Wake-up at tt |
|---|---|---|---|---|
| 1 um by 60 um (as built) | 51.9 deg | 61.0 deg (A) | at most 8.8 % | 4.87 us |
| 0.5 um by 35 um | 54.6 deg | 62.0 deg (slow) | 10.02 % slow, 10.3 % fast | 4.80 us |
| 0.5 um by 40 um | 57.2 deg | 64.3 deg (fast) | 10.1 % tt, 10.9 % slow, 11.2 % fast; no figure at C, where the block run fgbuf_tran stopped with a time step too small | 4.55 us |
| 0.5 um by 45 um | 59.8 deg | 63.2 deg (fast) | 9.1 % tt, 11.3 % slow, 11.4 % fast | 4.63 us |

The transistors settle a little faster with the longer resistor, while the model, whose buffers are two-pole fits to their closed-loop response, overshoots to just outside the 0.1 % band about 1 us after the release and ends its wake later. The model's figure sits near its limit at slow already, and the band edge makes it jump by several percent for a small change of the overshoot. On the schematic, a fourth Miller unit (4 pF) gave 65.8 deg at C but 15.5 % of model disagreement at slow and 18.1 % at C, and three 28 um units (3.5 pF) gave 61.3 deg with 13.3 % at slow, so larger Miller capacitors were not drawn. The resistor therefore stays at 1 um by 60 um, and the two rows stay listed with 51.9 deg until the model follows a buffer with a stronger zero.

## Control and function

These figures cover akagate_ctrl and the whole amplifier through a wake.

| Figure | Row | Limit | A | B | C | D |
|---|---|---|---|---|---|---|
| wake.gain_db | function | 25.7 dB to 26.3 dB | 25.941 | 25.945 | 25.955 | 25.949 |
| wake.t_wake_us | wake_up | at most 10 us | 3.88 | 6.24 | 5.96 | 5.48 |
| wake.vfg_err_mv | vfg_settled | at most 2 mV | 1.36 | 0.87 | 0.04 | 0.03 |
| wake.rst_pulse_error_pct | short_rst_pulse | at most 0.1 % | 0.0006 | 0.0002 | 0.0002 | 0.0002 |
| wake.en_pulse_error_pct | short_en_pulse | at most 0.1 % | 0.0002 | 0 | 0.0002 | 0.0001 |
| wake.bias_kick_pct | bias_release_kick | at most 5 % | 0.45 | 1.33 | 2.32 | 2.36 |

These wake figures are from the ready timer with its 21 x 21 um capacitor. With the first timer (19 x 19 um), A missed vfg_settled with 3.59 mV against 2 mV: the gates were released 1.72 us after EN while vfg was still falling from 354.4 mV to 350.8 mV. The timer was lengthened for this case (akagate_bias.md), and the case is kept as the own row vfg_settled_low_supply (fast corner at 1.08 V). The other benches of this note do not depend on the timer and were not run again.

The wake-up time exceeds the 2 us stretch goal (wake_up_stretch, judged at tt only) at every crossing, as it does at tt.

```
signoff sim signoff/akagate.toml wake --corner fast --at vdd=1.08 --samples 0 -j 1
signoff sim signoff/akagate.toml wake --corner slow --at temp=85 --samples 0 -j 1
signoff sim /tmp/cross/cross.toml wake --corner ss_bcs --samples 0 -j 1
signoff sim /tmp/cross/cross.toml wake --corner ff_wcs --samples 0 -j 1
```

## Power-down current

Power-down current was run at the two hot crossings with fast devices.

| Figure | Row | Limit | A | D |
|---|---|---|---|---|
| supply.iq_pd_na | supply_power_down | at most 200 nA | 93.3 | 111.8 |
| supply.iq_pd_total_na | supply_power_down_total | at most 200 nA | 115.6 | 134.6 |
| supply.zout_pd_mohm | output_impedance_power_down | at least 0.5 Mohm | 0.97 | 1.11 |
| supply.iq_active_ua | supply_active (tt only in CI) | at most 180 uA | 152.2 | 153.9 |

Every row was met.

```
signoff sim signoff/akagate.toml supply --corner fast --at vdd=1.08 --samples 0 -j 1
signoff sim /tmp/cross/cross.toml supply --corner ff_wcs --samples 0 -j 1
```
