# Akagate

Akagate is a duty-cycled instrumentation amplifier for a thermistor bridge, built on the sg13_lv devices of IHP SG13G2 at 1.2 V. It is powered only while a reading is taken: EN starts the bias, RST resets the floating gates of the two input buffers, and OUT settles to REF + 20 (INP - INN) within 10 us. The input buffers use multi-input floating-gate (FGMOS) PMOS pairs, so the input common mode reaches 0.25 V to 0.8 V at 1.08 V, and their capacitor ratios set the first-stage gain of 5 with no resistors. Each floating gate is reset to vfg, which akagate_bias takes as 0.64 REF from a divider of REF, so that the lowest gate stays near 0.15 V at every supply (rows gate_floor and gate_floor_hot_low_supply, gain_cm bench, below). A resistive difference stage adds a gain of 4. It is a three-stage op-amp with nested Miller compensation rather than a plain two-stage, because the best two-stage found misses the stage's gain budget at the fast corner (doc/notes/akagate_diffamp.md).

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
  REF -- akagate_bias -- bias currents to A1, A2, A3; vfg (0.64 REF) to the gate switches;
                        bias-ready to akagate_ctrl
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| INP, INN | input | bridge outputs, 0.25 V to 0.8 V common mode, up to +/-15 mV differential |
| REF | input | output reference, plate reset level and source of vfg, VDD/2 from a low-impedance source; about 1.5 uA at tt while active (supply bench) |
| OUT | output | REF + 20 (INP - INN), into 2 pF and 100 kohm to REF; in power-down about 1 Mohm to REF through the resistor network (0.97 Mohm at fast, supply bench) |
| EN | input | high: active; low: power-down |
| RST | input | high: reset the floating gates; reset is also held while EN is low and until VDD passes about two PMOS diode drops and the bias is ready (bias-ready); after a VDD ramp slower than 10 ms with EN high, pulse RST high or EN low for at least 100 ns once VDD is in range and before a reading (datasheet, Wake-up sequence) |

## Results

The input buffers A1 and A2 are simulated as extracted from their drawn layout (Magic, capacitance only), and every other block from its schematic netlist with junction areas and the top level's wire-load estimates, which cover the routing between blocks and are not replaced by the buffer's layout. Figures are from `signoff run signoff/akagate.toml` on this revision. Each row is judged at tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 85 C) unless its corner is given, and also at the project's corners ss_bcs (ss, 1.08 V, -40 C, bcs passives) and ff_wcs (ff, 1.32 V, 85 C, wcs passives), where the passives stand against the transistors. The schematic column is the same row with the buffers' schematic (`signoff sim signoff/akagate.toml BENCH --schematic --samples 0`, nominal devices).

| Row | Limit | Worst, extracted buffers | Schematic | Bench, corner |
|---|---|---|---|---|
| function (wake gain, bridge at +15 mV and -15 mV) | 25.7 dB to 26.3 dB | 25.947 dB | 25.947 dB | wake, ff_wcs |
| function_typical | 25.7 dB to 26.3 dB | 25.965 dB | 25.965 dB | wake, tt |
| gain_1k | 25.7 dB to 26.3 dB | 25.947 dB | 25.947 dB | gain, ff_wcs |
| gain_cm (0.25 V to 0.8 V common mode) | 25.5 dB to 26.5 dB | 25.952 dB | 25.953 dB | gain_cm, slow, 0.25 V |
| wake_up | at most 10 us | 7.88 us | 7.81 us | wake, slow |
| wake_up_stretch (tt) | at most 2 us | 4.87 us, missed (stretch) | 4.51 us | wake, tt |
| cmrr_10hz (30 mismatch samples) | at least 60 dB | 65.9 dB | | cmrr, tt |
| cmrr_10hz_stretch | at least 80 dB | 65.9 dB, missed (stretch) | | cmrr, tt |
| drift_100us (from 10 us after EN, 10 mismatch samples) | at most 1 mV | 0.0048 mV | | drift, fast |
| phase_margin_a1, a2 (worst of alone, in phase, antiphase) | at least 55 deg | 51.9 deg, missed (signoff/pending) | 56.4 deg | loop, ss_bcs |
| phase_margin_a3 | at least 55 deg | 65.3 deg | 65.3 deg | loop, fast |
| phase_margin_vfg (reset held and released) | at least 55 deg | 60.7 deg | 61.0 deg | loop, ss_bcs |
| noise (10 Hz to 1 kHz, input-referred, .noise estimate) | at most 20 uV rms | 15.1 uV | 15.5 uV | noise, tt |
| supply_active | at most 180 uA | 119.7 uA | 119.7 uA | supply, tt |
| supply_power_down (VDD pin) | at most 200 nA | 147.9 nA | 148.5 nA | supply, fast |
| bias_start_up (EN step, EN toggle, 100 us VDD ramp) | at most 5 us | 0.53 us | | startup, tt |
| logic_route (routing violations of the control logic) | 0 | 0 | | ctrl_flow |
| logic_slack_slow, logic_slack_fast (worst setup or hold slack, 5 % derate) | at least 0 ns | 0.493 ns slow, 0.223 ns fast | | ctrl_flow |
| logic_bench, logic_bench_checks (control RTL around the model) | 0 failures, at least 10 checks | 0 failures in 82 checks | | ctrl_sim |
| logic_unknowns (Icarus reset test) | 0 | 0 | | ctrl_sim |
| model_agreement (model's wake-up against the transistors') | at most 10 % | 8.8 % | | model, slow |

The drawn buffer has its own configuration, signoff/akagate_fgbuf.toml, which ends SIGNOFF PASS: zero DRC errors in the kit's KLayout deck, an LVS match, 148,351 um2, and phase_margin_buffer (the buffer in its own capacitive feedback with its drawn twin as load) of 58.7 deg at slow, 61.6 deg at fast and 65.8 deg at tt (buffer_loop bench, `signoff run signoff/akagate_fgbuf.toml`). signoff/akagate_bias.toml and signoff/akagate_diffamp.toml include the locked limits of the drawn bias and difference stage; neither block is drawn yet, so each ends SIGNOFF OPEN with its row in signoff/pending. scripts/layout_rules.py measures 4.94 um as the largest distance from N+ to a substrate tie (LU.b, 20 um) and at least 0.36 um of margin on every wide-line spacing rule that applies (`make layout-rules`).

The project adds its own rows:

| Row | Limit | Worst, extracted buffers | Bench, corner |
|---|---|---|---|
| vfg_settled (vfg movement in the last 0.5 us before release) | at most 2 mV | 0.16 mV | wake, fast |
| vfg_settled_low_supply (fast process, 1.08 V) | at most 2 mV | 1.34 mV | wake, fast, 1.08 V |
| fixture_transfer (gate transfer under the fixture against the real release) | at most 2 % | 0.33 % | gain_cm, fast, 0.8 V |
| supply_power_down_total (VDD and REF source, load included) | at most 200 nA | 170.4 nA | supply, fast |
| output_impedance_power_down | at least 0.5 Mohm | 0.97 Mohm | supply, fast |
| drift_common_mode (from 10 us after EN, 0.25 V and 0.8 V common mode) | at most 1 mV | 0.0031 mV | drift, fast |
| drift_hot_low_supply (from 10 us after EN, 1.08 V, 85 C, 0.25 V) | at most 1 mV | 0.0032 mV | drift, fast |
| gain_hot_low_supply (1.08 V, 85 C) | 25.7 dB to 26.3 dB | 25.938 dB | gain, fast |
| gain_cm_hot_low_supply (1.08 V, 85 C, 0.25 V and 0.8 V) | 25.5 dB to 26.5 dB | 25.913 dB | gain_cm, fast, 0.25 V |
| gain_fast_common_mode (0.25 V and 0.8 V) | 25.7 dB to 26.3 dB | 25.918 dB | gain, fast, 0.25 V |
| gate_floor (lowest gate at 0.25 V common mode) | at least 100 mV | 154.3 mV | gain_cm, ff_wcs |
| gate_floor_hot_low_supply | at least 100 mV | 157.4 mV | gain_cm, slow, 1.08 V, 85 C |
| short_rst_pulse, short_en_pulse (output after a 100 ns pulse) | at most 0.1 % | 0.0008 % | wake, slow |
| short_rst_pulse_mismatch, short_en_pulse_mismatch (10 samples) | at most 0.1 % | 0.0055 % | wake, slow |
| wake_up_mismatch (10 samples) | at most 10 us | 8.24 us | wake, slow |
| bias_release_kick (bias current after the release) | at most 5 % | 2.58 % | wake, ss_bcs |
| bias_current (against a bench copy of the reference core) | at most 10 % | 1.04 % | startup, ff_wcs |
| injector_off (start-up injector once started) | at most 100 mV | 7.6 mV | startup, ff_wcs |
| bias_start_up_slow_ramp (akagate_bias alone, 1 ms ramp) | at most 5 us | 0 us | startup_bias |
| model_wake_up (wake-up of the Verilog-A model) | at most 10 us | 8.57 us | model, slow |
| power_up_gain (1 ms VDD ramp, EN tied high, RST tied low; 0.25 V and VDD/2) | 25.7 dB to 26.3 dB | 25.921 dB | powerup, fast, 0.25 V |
| power_up_gain_low_supply (the same ramp to 1.08 V at 85 C) | 25.7 dB to 26.3 dB | 25.914 dB | powerup, fast, 1.08 V, 85 C, 0.25 V |

The datasheet, doc/datasheet.md, gives the electrical characteristics over the corners and mismatch samples, the wake-up sequence, power-down, the untrimmed offset, the main curves and the layout. The active current at fast, which no row holds, is 190.0 uA (supply bench). One bench at one corner runs with `signoff sim signoff/akagate.toml BENCH --corner CORNER`, or `make BENCH CORNER=CORNER` for nominal devices. The small-signal benches (gain, gain_cm, cmrr, loop, noise) first wake the amplifier for real; each floating gate is then held by a noiseless 1 Tohm bench resistor at the voltage that the wake left, and its DC level is pinned by a 1e12 H inductor, open above 1 Hz, that carries the gate current. The noise figure is an estimate from .noise with that fixture.

The Verilog-A model (model/akagate.va) takes its parameters from block runs that the model bench makes at each corner, and its wake-up agrees with the transistors' within 4.4 % at tt, 8.8 % at slow and 2.6 % at fast (model bench in the same `signoff run`, doc/notes/model.md). The control logic runs in ngspice around the model under Verilator, with an Icarus reset test (ctrl_sim bench, doc/notes/ctrl_sim.md), and goes through the kit's stock OpenROAD flow with its own slow and fast timing runs (ctrl_flow bench, doc/notes/ctrl_flow.md). Planted faults (tests/faults) swap Ca and Cc, stick the start-up injector, type the difference stage's Miller capacitor ten times too large, and drop bias-ready from the internal reset; each is caught by its row. Runs outside CI are recorded under doc/notes: the corner crossings (crossings.md), the wakes at the common-mode ends, with RST low and under a halved tolerance, and the attempt toward the 2 us stretch (wake_runs.md), the best two-stage difference stage (akagate_diffamp.md), power-ups on 10 ms and 100 us ramps and at the other corners (power_up_release.md), and the model's linearity and duty-cycled records (model_records.md).

## Use

The tools are those of the machine: xschem, Yosys (with read_slang), ngspice 45, OpenVAF, Icarus Verilog and Verilator (for the control logic's bench), Magic, OpenROAD and OpenSTA with the OpenROAD flow scripts under `$FLOW_HOME` (default /opt/orfs/flow), KLayout, Python 3 with pytest, matplotlib and the klayout module, and the ihp-sg13g2 kit under `$PDK_ROOT` (default /opt/pdk). The project also needs `signoff`, the sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off; while rows or parts stand in signoff/pending the verdict is SIGNOFF OPEN.

```
make wake     # a wake at typical: prints gain_db, t_wake_us and the other wake figures
make test     # the tests of the project's scripts
make signoff  # every configuration in signoff/: every row, corner and planted fault
make layout   # the drawn buffer's GDS; make layout-png renders doc/akagate_fgbuf_layout.png
make model    # the Verilog-A model, compiled by OpenVAF into build/model/akagate.osdi
make layout-rules       # LU.b and wide-line spacing margins of the drawn buffer
make ctrl-flow          # the control logic through ORFS and its timing runs (part of make test)
make diffamp-two-stage  # the difference stage alone against the best two-stage, outside CI
make power-up-slow-ramp  # the powerup bench on a 10 ms VDD ramp at the fast corner, outside CI
make curves   # the datasheet curves in doc/ and their figures in build/curves/summary.md, outside CI
make linearity   # the Verilog-A model's linearity at tt, slow and fast, in build/records/linearity.md, outside CI
make duty-cycle  # 100 duty-cycled wakes of the Verilog-A model at tt, in build/records/duty-cycle.md, outside CI
.ci/run       # CI: build, tests, signoff run on each configuration, CPU time of each run, pending list
```

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf cells akagate_bias, akagate_fgbuf and akagate_diffamp, drawn by hand, and the resistor network akagate_rnet, typed out by scripts/schematics/akagate_rnet.py |
| rtl/akagate_ctrl.sv | control logic, synthesised by scripts/synth_ctrl.ys; scripts/ctrl_spice.py types out its transistor-level netlist |
| scripts/ctrl_flow.py, scripts/ctrl_flow/ | the control logic through the stock ORFS flow for ihp-sg13g2, its SDC and timing runs; scripts/ctrl_netlist.py compares its cells and checks the phase order |
| spice/akagate.sp | top level, hand-written, with wire-load estimates; spice/akagate_model.sp puts the Verilog-A model in its place with the control cells |
| model/akagate.va | Verilog-A model of the amplifier, compiled by `make model` with OpenVAF |
| layout/akagate_fgbuf.tcl | the drawn input buffer, a Magic script; scripts/extblock.py adds the rppd marker that Magic leaves out |
| benches/ | ngspice decks, one per bench name; benches/model/ holds the model's block runs and benches/model_wake.sp the wake that the model bench runs on the model and the transistors; benches/curves/ holds the configuration and decks of the datasheet curves, and benches/records/ those of the model's long records (doc/notes/model_records.md) |
| scripts/ | generators, the bench helpers fixture_nodes.py, loop_netlist.py (the loop bench's probed top level), mos_vds.py and bench_cpu.py, measure.py, the measurements of the project's own runs, curves.py, which draws the datasheet curves, model_params.py and model_bench.py (the model's parameters and bench), model_records.py, and ctrl_sim.py (the control logic's bench) |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | the datasheet (datasheet.md), design review table, design notes, the layout picture and the datasheet curves (curve_*.png, made by `make curves`) |
