# Akagate datasheet

Akagate is a duty-cycled instrumentation amplifier for a thermistor bridge, built on the 1.2 V sg13_lv devices of IHP SG13G2. It draws its active current only while a reading is taken. EN starts the bias, RST resets the floating gates of the two input buffers, and OUT settles to REF + 20 (INP - INN) within 10 us of EN rising.

The input buffers use multi-input floating-gate (FGMOS) PMOS pairs. Their cap_cmim coupling lowers the effective threshold of the pair, so the input common mode reaches 0.25 V to 0.8 V at 1.08 V, and their capacitor ratios set the first-stage gain of 5 without resistors. At every wake each floating gate is reset to vfg (0.64 REF) and every coupling capacitor's outer plate to REF, and the plates are then released to their inputs and outputs, so no input or output voltage is stored as offset. A resistive difference stage adds a gain of 4. Offset is untrimmed.

## Block diagram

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

| Block | Contents |
|---|---|
| akagate_fgbuf (A1, A2) | FGMOS PMOS-input Miller two-stage op-amp with Cs 40 pF, Ca 24 pF, Cc 16 pF and two Cb of 20 pF of 2 pF cap_cmim units, gate, plate and balance switches; drawn in layout |
| akagate_diffamp (A3) | PMOS-input three-stage op-amp with nested Miller compensation |
| akagate_rnet | R3 120 kohm, R4 480 kohm, R5 80 kohm of rppd, with a return switch that opens in power-down |
| akagate_bias | beta-multiplier reference with start-up, bias currents, the boosted vfg driver, the ready timer and a supply detector that holds the timer until VDD is up |
| akagate_ctrl | ten standard cells that sequence the reset and release phases by interlock |

## Pin description

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| INP, INN | input | bridge outputs, 0.25 V to 0.8 V common mode, up to +/-15 mV differential |
| REF | input | output reference, plate reset level and source of vfg; VDD/2 from a low-impedance source |
| OUT | output | REF + 20 (INP - INN) |
| EN | input | high: active; low: power-down |
| RST | input | high: reset the floating gates; the reset is also held while EN is low and until VDD passes about two PMOS diode drops and the bias is ready |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Input common mode | 0.25 | VDD/2 | 0.8 | V |
| Differential input | -15 | | +15 | mV |
| Source impedance at each input (bridge) | | 5 | | kohm |
| REF | | VDD/2 | | V |
| REF source impedance | | | 100 | ohm |
| Load on OUT | | 2 pF to VSS and 100 kohm to REF | | |
| EN and RST levels | VSS | | VDD | |
| EN and RST edges, through 500 ohm | 2 | | | ns |
| VDD ramp with EN high and no RST or EN pulse once VDD is in range | | | 10 | ms |

A VDD ramp with EN high that is slower than 10 ms needs RST pulsed high, or EN pulsed low, for at least 100 ns once VDD is within 1.08 V to 1.32 V and before a reading, because the gates are released below the lowest supply (see Wake-up sequence).

## Electrical characteristics

The figures are from `signoff run signoff/akagate.toml` on this revision, unless the bench is one of the curve runs (`make curves`) or a record of the model. In every transistor run (source "extracted buffers") the input buffers are simulated as extracted from their layout (Magic, capacitance only), and every other block from its schematic netlist with junction areas and wire-load estimates. Source "model" is the Verilog-A model with its parameters from block runs at the same corner. Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs resistors and capacitors) and fast (ff, 1.32 V, 85 C, bcs), with the bench conditions above. Minimum and maximum are over the corners named in the conditions and, where a count of samples is given, over fixed-seed mismatch samples. Typical is tt.

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Bench |
|---|---|---|---|---|---|---|---|
| Differential gain | 1 kHz, tt, slow, fast | 25.951 | 25.965 | 25.965 | dB | extracted buffers | gain |
| Differential gain | 1 kHz, slow, input common mode 0.25 V to 0.8 V | 25.952 | | 25.965 | dB | extracted buffers | gain_cm |
| Differential gain | 1 kHz, 1.08 V, 85 C, slow and fast, 0.25 V to 0.8 V | 25.913 | | 25.944 | dB | extracted buffers | gain_cm |
| Settled gain after a wake | +15 mV and -15 mV, tt, slow, fast | 25.951 | 25.965 | 25.965 | dB | extracted buffers | wake |
| -3 dB bandwidth | tt | | 479 | | kHz | extracted buffers | gain_curve |
| Wake-up time | EN rising to within 0.1 % of the final output, worst of +15 mV and -15 mV, tt, slow, fast | 3.99 | 4.87 | 7.88 | us | extracted buffers | wake |
| Wake-up time | slow, 10 mismatch samples | 7.67 | | 8.24 | us | extracted buffers | wake |
| CMRR | 10 Hz, tt, 30 mismatch samples | 65.9 | | 94.1 | dB | extracted buffers | cmrr |
| CMRR | 10 Hz to 1 kHz, tt, nominal devices | | 98.4 | | dB | extracted buffers | cmrr_curve |
| Input-referred noise | 10 Hz to 1 kHz, tt, estimate from .noise | | 15.1 | | uV rms | extracted buffers | noise |
| Input-referred noise density | 1 kHz, tt | | 168 | | nV/rtHz | extracted buffers | noise_curve |
| Input-referred drift | 100 us from 10 us after EN rising, fast, 10 mismatch samples | | | 0.0048 | mV | extracted buffers | drift |
| Untrimmed offset, input-referred | nominal devices, tt, slow, fast | -180 | -106 | -52 | uV | extracted buffers | wake |
| Untrimmed offset, input-referred | slow, 10 mismatch samples | -1866 | -661 (mean) | 573 | uV | extracted buffers | wake |
| Phase margin, A1 and A2 | in place, alone, in phase and in antiphase, tt, slow, fast | 58.9 | 65.9 | | deg | extracted buffers | loop |
| Phase margin, A3 | in place, tt, slow, fast | 65.3 | 70.5 | | deg | extracted buffers | loop |
| Phase margin, vfg driver | reset held and released, tt, slow, fast | 62.8 | 64.7 | | deg | extracted buffers | loop |
| Phase margin, A1 and A2 | as above, ss with bcs passives (1.08 V, -40 C) and ff with wcs passives (1.32 V, 85 C) | 51.9 | | 68.8 | deg | extracted buffers | loop |
| Phase margin, A3 and vfg driver | as above, ss with bcs passives and ff with wcs passives | 60.7 | | | deg | extracted buffers | loop |
| Active supply current | VDD pin, tt and fast | | 119.7 | 190.0 | uA | extracted buffers | supply |
| REF current, active | tt and fast | | 1.46 | 1.77 | uA | extracted buffers | supply |
| Power-down supply current | VDD pin, tt and fast | | 3.8 | 147.9 | nA | extracted buffers | supply |
| Power-down current with REF | VDD and the REF source, load included, tt and fast | | 11.5 | 170.4 | nA | extracted buffers | supply |
| Output impedance in power-down | into OUT, 50 mV step on the load, tt and fast | 0.97 | 1.04 | | Mohm | extracted buffers | supply |
| Input current | active, tt and fast | | 4.6 | 389 | pA | extracted buffers | supply |
| Input current | power-down, tt and fast | | 5.3 | 185 | pA | extracted buffers | supply |
| Bias start-up | reference within 10 % of its design value after EN rising or a 100 us VDD ramp, tt, slow, fast | 0.35 | 0.53 | 0.53 | us | extracted buffers | startup |
| Model wake-up | Verilog-A model, tt, slow, fast | 4.10 | 4.67 | 8.57 | us | model | model |
| Model against transistors | wake-up time, tt, slow, fast | 2.6 | 4.4 | 8.8 | % | model | model |
| Settled gain after a power-up | 1 ms VDD ramp from 0 V, EN tied high, RST tied low, +15 mV and -15 mV, fast and ff at 1.08 V and 85 C, 0.25 V and VDD/2 | 25.914 | | 25.948 | dB | extracted buffers | powerup |
| Supply at the gate release in a power-up | 1 ms ramp, EN tied high, RST tied low, fast and ff at 1.08 V and 85 C | 0.641 | | 0.642 | V | extracted buffers | powerup |

The noise figure is an estimate from .noise with each floating gate held by a noiseless 1 Tohm bench resistor at its post-reset voltage, because ngspice has no periodic noise analysis and its devices are silent in transient. Each floating gate also samples kT/C when it is released. On about 65 pF that is a random offset of about 26 uV rms input-referred over the four gates, different at each wake; this figure is an estimate from the gate capacitance and was not simulated. The CMRR under mismatch is set by the matching of the coupling capacitors, and the nominal figure of 98.4 dB is the circuit's own, without mismatch. The supply, input-current and output-impedance figures at tt and fast come from the supply bench, which runs where the rows hold (tt for the active current, fast for power-down).

## Wake-up sequence

| Phase | EN | RST | State | tt | slow | fast |
|---|---|---|---|---|---|---|
| power-down | 0 | x | bias off, gates on vfg held at VSS, plates on REF, OUT high impedance | | | |
| start | 1 | 1 | the bias starts and vfg settles with its boost; gates and plates charge; buffers balanced | 0.53 us to bias | 0.48 us | 0.35 us |
| ready delay | 1 | 0 | the ready timer runs from RST falling, the boost ends inside the bias cell, the bias and vfg settle again | 2.30 us | 3.24 us | 1.78 us |
| release | 1 | 0 | gates released, plates off REF, plates onto the inputs and outputs, balance released | 2.80 us after EN | 3.74 us | 2.28 us |
| settle | 1 | 0 | the loops settle to 0.1 % of V(OUT) - V(REF) | 4.87 us after EN | 7.88 us | 3.99 us |

The timings are from the wake bench at each corner, with RST raised before EN and dropped 0.5 us after it; the ready delay is the model bench's block run of akagate_bias (HOLD falling to bias-ready). The internal reset is RST or not EN or not bias-ready, so a host that drops RST early, or never raises it, still gets a full reset, and a RST pulse or EN-low pulse of 100 ns restarts the whole sequence. After such a pulse the output returns within 0.0055 % of its previous final value (wake bench, slow, 10 mismatch samples).

Bias-ready also waits for the supply. A supply detector in akagate_bias holds the ready timer until VDD passes about two PMOS diode drops at the reference current, and the timer then runs its whole delay. That threshold lies below the lowest supply of 1.08 V, at most 0.966 V in the runs of doc/notes/akagate_bias.md. The powerup bench ramps VDD, REF and the bridge from 0 V over 1 ms with EN tied to VDD and RST tied to VSS, each through 500 ohm. The gates are released at 0.641 V to 0.642 V at fast and at ff with a ramp to 1.08 V at 85 C, and the settled gain is 25.914 dB to 25.948 dB at 0.25 V common mode and VDD/2 (rows power_up_gain and power_up_gain_low_supply). Outside CI the same bench released the gates at 0.763 V at tt and 0.921 V at slow (0.903 V to 0.966 V over 10 mismatch samples), with 25.950 dB to 25.967 dB over the common-mode range, and a 10 ms ramp at fast gave 25.794 dB at 0.25 V and 25.905 dB at VDD/2 (`make power-up-slow-ramp`, doc/notes/power_up_release.md). After the release the gates hold their charge while VDD finishes its ramp, and gate current at 85 C moves them, so the slower the ramp, the lower the gain. With EN high during a VDD ramp slower than 10 ms, the host must pulse RST high, or EN low, for at least 100 ns once VDD is within its operating range and before a reading. Without this, a 30 ms ramp at fast gives a gain below the limit at 0.25 V common mode. A 100 ns RST pulse after the 10 ms ramp gave 25.917 dB at 0.25 V (scratch copy of the make target's deck, doc/notes/power_up_release.md).

The release is ordered by interlock in akagate_ctrl: each phase starts from the previous phase's decoded output, so the gate, plate and balance switches never overlap. Reset rising reverses the order, and the plates leave the inputs before they join REF. The release chain from bias-ready to the last plate switch takes 7.5 ns in the transistors at slow, and at most 10 ns in static timing at the slow and fast libraries with a 5 % derate (`doc/notes/ctrl_flow.md`).

doc/curve_wake.png shows the wake at the three corners.

## Power-down

With EN low the bias is off, every bias branch is blocked by an off device, the output stages and the network's return switch open, and the gates sit on vfg, which is held at VSS. The supply current is 3.8 nA at tt and 147.9 nA at fast from VDD, and 170.4 nA at fast with the REF source and the output load. OUT then sees the resistor network to REF, 1.04 Mohm at tt and 0.97 Mohm at fast, not a high impedance. The inputs draw at most 185 pA at fast, the leakage of the open plate switches.

## Offset

Offset is not trimmed. With nominal devices the input-referred offset is -106 uV at tt, -52 uV at slow and -180 uV at fast. Under mismatch at slow, the 10 samples of the wake bench give a mean of -661 uV, a standard deviation of 865 uV and extremes of -1866 uV and 573 uV. The figure is taken from the two settled outputs of each wake, at +15 mV and -15 mV, as the output at +15 mV over the gain, less the input (`offset_uv` of the wake bench).

## Typical curves

| Curve | Plot | Run |
|---|---|---|
| Wake-up transients at tt, slow and fast | doc/curve_wake.png | `signoff sim benches/curves/curves.toml wake_curve --corner tt,slow,fast --samples 0` |
| Gain and phase against frequency, tt | doc/curve_gain_phase.png | `signoff sim benches/curves/curves.toml gain_curve --corner tt --samples 0` |
| CMRR against frequency, tt, nominal devices | doc/curve_cmrr.png | `signoff sim benches/curves/curves.toml cmrr_curve --corner tt --samples 0` |
| Input-referred noise density, tt | doc/curve_noise.png | `signoff sim benches/curves/curves.toml noise_curve --corner tt --samples 0` |
| Gain against input common mode, slow | doc/curve_gain_cm.png | `signoff sim benches/curves/curves.toml gain_curve --corner slow --samples 0 --at vcm=...` |
| Linearity of the Verilog-A model, tt | doc/curve_linearity.png | `signoff sim benches/records/records.toml linearity --corner tt --samples 0` |

`make curves` runs them all and draws the plots with scripts/curves.py, which also writes their figures to build/curves/summary.md.

![Wake-up transients](curve_wake.png)

![Gain and phase](curve_gain_phase.png)

![CMRR](curve_cmrr.png)

![Noise density](curve_noise.png)

![Gain against common mode](curve_gain_cm.png)

![Model linearity](curve_linearity.png)

## Model

model/akagate.va is a Verilog-A model of the amplifier for system simulation and for records too long for the transistors. It takes its parameters from block runs at each corner (scripts/model_params.py) and agrees with the transistors' wake-up time within 4.4 % at tt, 8.8 % at slow and 2.6 % at fast (model bench). Over -15 mV to +15 mV the model's output lies on a straight line of gain 19.88 within 0.04 uV input-referred at every corner, which is the model's own linearity and not a measurement of the transistors. In 100 duty-cycled wakes with the input changing between them, the model's wake-up stays between 4.665 us and 4.668 us and its gain within 1.4e-5 uV of one line (`doc/notes/model_records.md`). The equations and their block runs are in `doc/notes/model.md`.

## Layout

The input buffer akagate_fgbuf is drawn by layout/akagate_fgbuf.tcl (Magic) and measures 148,351 um2. Its five capacitors are built of one 36.45 um cap_cmim unit in a 10 by 6 common-centroid array with dummies, the input pair is interdigitated, and the floating gates (FGP, FGN) are the units' top plates. signoff/akagate_fgbuf.toml finds no DRC error in the kit's KLayout deck and an LVS match. scripts/layout_rules.py measures 4.94 um as the largest distance from N+ to a substrate tie (LU.b allows 20 um) and at least 0.36 um of margin on every wide-line spacing rule that applies (`make layout-rules`). The other blocks are not drawn.

![Layout of akagate_fgbuf](akagate_fgbuf_layout.png)

## Limitations

- With bcs passives against ss devices at 1.08 V and -40 C the common-mode loop of the input buffers has 51.9 deg of phase margin on the extracted buffers, below the 55 deg of the specification. The wake still settles there (6.09 us, 25.952 dB, wake bench at ss_bcs). A longer zero resistor restores the margin but moves the Verilog-A model's wake-up more than 10 % from the transistors', so it is not built (`doc/notes/crossings.md`).
- The stretch goals are not met: the wake-up at tt is 4.87 us against 2 us, and the CMRR at 10 Hz is 65.9 dB against 80 dB, worst of 30 mismatch samples. The reset runs from RST falling, so no reset shorter than about 0.1 us after EN meets the 2 us stretch (`doc/notes/wake_runs.md`), and the CMRR stretch needs better capacitor matching than 40 pF gives, or chopping.
- Halving the simulator's reltol moves the wake-up time at tt by 5 %, because the -15 mV wake undershoots to the edge of its 0.1 % band (`doc/notes/wake_runs.md`).
- The active current at fast is 190.0 uA; the 180 uA limit of the specification holds at tt.
- The offset is untrimmed, and the kT/C offset of each wake is an estimate, not a simulation.
- The control logic's bench runs the RTL in ngspice under Verilator, because the Icarus co-simulation lost an output in some runs; it stands in signoff/pending as a tool finding (`doc/notes/ctrl_sim.md`).
- Only the input buffer is drawn; the other blocks are schematics with wire-load estimates.
- The model's linearity and duty-cycled records come from the model, not the transistors.
