# Akagate

Akagate is a duty-cycled instrumentation amplifier for a thermistor bridge, built on the sg13_lv devices of IHP SG13G2 at 1.2 V. It is powered only while a reading is taken: EN starts the bias, RST resets the floating gates of the two input buffers, and OUT settles to REF + 20 (INP - INN) within 10 us. The input buffers use multi-input floating-gate (FGMOS) PMOS pairs, so the input common mode reaches 0.25 V to 0.8 V at 1.08 V, and their capacitor ratios set the first-stage gain of 5 with no resistors. A resistive difference stage adds a gain of 4.

```
          Cs                                    R3
  INP ----||---+                  o1  +--------/\/\--- p --+
   o1 ----||---+-- A1 akagate_fgbuf --+                    +--(+)
   o2 ----||---+   (Ca own, Cc other)                          A3 akagate_diffamp --- OUT
          Cs                                    R3             |
  INN ----||---+                  o2  +--------/\/\--- n --+--(-)
   o2 ----||---+-- A2 akagate_fgbuf --+          p: R4 to REF, R5 to the return switch
   o1 ----||---+                                  n: R4 to OUT, R5 to the return switch
                                                 (R3, R4, R5: akagate_rnet)
  every gate also has Cb to REF, and every plate sits on REF during reset

  EN, RST -- akagate_ctrl -- gate, plate and balance phases -- A1, A2, akagate_bias
  akagate_bias -- bias currents to A1, A2, A3; vfg to the gate switches; bias-ready to akagate_ctrl
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| INP, INN | input | bridge outputs, 0.25 V to 0.8 V common mode, up to +/-15 mV differential |
| REF | input | output reference and plate reset level, VDD/2 from a low-impedance source |
| OUT | output | REF + 20 (INP - INN), into 2 pF and 100 kohm to REF; high impedance in power-down |
| EN | input | high: active; low: power-down |
| RST | input | high: reset the floating gates; reset is also held while EN is low and until the bias is ready |

## Results

The amplifier's figures are from the schematic netlists, with junction areas and estimated wire loads, from `signoff run signoff/akagate.toml` on this revision. The input buffer's capacitors are repeated unit capacitors, as drawn. Each row is judged at tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 85 C) unless its corner is given.

| Row | Limit | Worst | Bench, corner |
|---|---|---|---|
| function (wake gain, bridge at +15 mV and -15 mV) | 25.7 dB to 26.3 dB | 25.951 dB | wake, fast |
| function_typical | 25.7 dB to 26.3 dB | 25.964 dB | wake, tt |
| gain_1k | 25.7 dB to 26.3 dB | 25.951 dB | gain, fast |
| gain_cm (0.25 V to 0.8 V common mode) | 25.5 dB to 26.5 dB | 25.923 dB | gain_cm, slow, 0.25 V |
| wake_up | at most 10 us | 8.19 us | wake, slow |
| wake_up_stretch (tt) | at most 2 us | 5.52 us, missed (stretch) | wake, tt |
| cmrr_10hz (30 mismatch samples) | at least 60 dB | 65.7 dB | cmrr, tt |
| cmrr_10hz_stretch | at least 80 dB | 65.7 dB, missed (stretch) | cmrr, tt |
| drift_100us (10 mismatch samples) | at most 1 mV | 0.0059 mV | drift, fast |
| phase_margin_a1, a2 (worst of alone, in phase, antiphase) | at least 55 deg | 75.1 deg | loop, slow |
| phase_margin_a3 | at least 55 deg | 65.2 deg | loop, fast |
| noise (10 Hz to 1 kHz, input-referred, .noise estimate) | at most 20 uV rms | 15.4 uV | noise, tt |
| supply_active | at most 180 uA | 119.3 uA | supply, tt |
| supply_power_down (VDD pin) | at most 200 nA | 111.3 nA | supply, fast |
| bias_start_up | at most 5 us | 3.89 us | startup, slow |

The project adds its own rows:

| Row | Limit | Worst | Bench, corner |
|---|---|---|---|
| vfg_settled (vfg movement in the last 0.5 us before release) | at most 2 mV | 1.27 mV | wake, fast |
| fixture_gate_error (small-signal fixture against a real reset) | at most 2 mV | 0.5 uV | gain, tt |
| supply_power_down_total (VDD and REF source, load included) | at most 200 nA | 130.0 nA | supply, fast |
| drift_common_mode (input common mode 0.25 V and 0.8 V) | at most 1 mV | 0.0040 mV | drift, fast |
| short_rst_pulse, short_en_pulse (output after a 100 ns pulse) | at most 0.1 % | 0.0012 % | wake, slow |
| short_rst_pulse_mismatch (10 samples) | at most 0.1 % | 0.060 % | wake, slow |
| short_en_pulse_mismatch (10 samples) | at most 0.1 % | 0.134 %, missed | wake, slow |

The drawn input buffer has its own configuration, signoff/akagate_fgbuf.toml, which judges DRC, LVS and one row on the extracted layout (`signoff run signoff/akagate_fgbuf.toml`). The design note "akagate_fgbuf layout" describes its floorplan, capacitor array and phase margin.

| Row | Limit | Worst | Bench, corner |
|---|---|---|---|
| phase_margin_buffer (extracted buffer in its own feedback, worst of OTHER quiet and tied) | at least 55 deg | 60.0 deg | buffer_loop, slow |
| akagate_fgbuf.area_um2 | | 148,351 um2 | |

One bench at one corner runs with `signoff sim signoff/akagate.toml BENCH --corner CORNER`, or `make BENCH CORNER=CORNER` for nominal devices. The noise figure is an estimate from .noise with each floating gate held by a noiseless 1 Tohm bench resistor, as the benches state. The missed short_en_pulse_mismatch row and the parts not built yet (the model, the logic benches and flow, and the datasheet) stand in signoff/pending with their reasons.

## Use

The tools are those of the machine: xschem, Yosys (with read_slang), ngspice 45, Magic, Python 3 with pytest and the klayout module, and the ihp-sg13g2 kit under `$PDK_ROOT` (default /opt/pdk). The project also needs `signoff`, the sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off; while rows or parts stand in signoff/pending the verdict is SIGNOFF OPEN.

```
make wake     # a wake at typical: prints gain_db, t_wake_us and the other wake figures
make test     # the tests of the project's scripts
make signoff  # every row, corner and planted fault
.ci/run       # CI: build, tests, signoff run on each configuration, CPU time of each run, pending list
```

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf cells akagate_bias, akagate_fgbuf, akagate_diffamp, akagate_rnet, typed out by scripts/schematics/*.py |
| layout/akagate_fgbuf.tcl | the drawn input buffer, a Magic script (`make layout`, `make layout-png`); scripts/extblock.py adds the rppd marker to its GDS |
| rtl/akagate_ctrl.sv | control logic, synthesised by scripts/synth_ctrl.ys; scripts/ctrl_spice.py types out its transistor-level netlist |
| spice/akagate.sp | top level, hand-written, with wire-load estimates |
| benches/ | ngspice decks, one per bench name |
| scripts/ | generators, and the bench helpers fixture_nodes.py, mos_vds.py and bench_cpu.py |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | design review table and design notes |
