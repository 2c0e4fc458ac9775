# Records of the Verilog-A model

The linearity and the duty-cycled run are too long for CI, so they are made on the Verilog-A model (model/akagate.va) and not on the transistors. Every figure in this note comes from the model. Each record is a command bench of benches/records/records.toml, which includes signoff/akagate.toml, so the device models, corners, cells and extracted buffer are those of the sign-off configuration, while `signoff run` of signoff/*.toml never runs them. At its corner each bench first makes its own block runs for the model card with scripts/model_params.py, then runs the model with the control logic as the kit's standard-cell transistors (akagate_model_top) in a deck of benches/records. scripts/model_records.py drives both and takes every figure from scripts/measure.py.

Both decks keep the bridge of the model bench. Each input is fed through 5 kohm from a bridge on its own excitation, REF through 100 ohm, and OUT is loaded with 2 pF to VSS and 100 kohm to REF. EN and RST come through 500 ohm with 2 ns edges, RST rising 0.5 us before EN and falling 0.5 us after it. The thermistor of the bridge is a bench conductance that follows a stepped control voltage, so that the differential level moves while the bridge keeps its source impedance.

| Record | Target | Command | Time on 2 cores |
|---|---|---|---|
| linearity | `make linearity` | `signoff sim benches/records/records.toml linearity --corner tt,slow,fast --samples 0 --out build/records/linearity -j 2` | 40 s (5.3 s to 5.6 s of ngspice for the model run at each corner) |
| duty cycle | `make duty-cycle` | `signoff sim benches/records/records.toml duty_cycle --corner tt --samples 0 --out build/records/duty-cycle -j 2` | 2 min 7 s (110.9 s of ngspice for the model run) |

Each target writes its figures and tables to build/records/TARGET.md, headed by its command. A bench that fails makes `signoff sim` exit 1 and the target fail, and so does a missing table.

## Linearity

The model wakes with the bridge at -15 mV (EN at 1 us). The first point is read as the mean over 11 us to 12 us after EN. The bridge then steps up by 1 mV every 8 us, with 200 ns edges, to +15 mV, and each of the 31 points is the mean of V(OUT) - V(REF) and of V(INP) - V(INN) over the last 1 us of its step. The best straight line is a least-squares fit through the 31 points. A deviation is quoted at the input (deviation at OUT divided by the line's gain) and in percent of full scale, the line's swing over the input range (about 596 mV). The change of each point's mean between the last two 1 us windows of its step shows whether it had settled. An earlier run with 4 us steps left the slow corner moving by 59 uV per us (input-referred) at the end of each step, so the step is 8 us.

| Corner | Gain (V/V) | Gain | Against 20 | Largest deviation, at the input | Of full scale | At | Largest change in the last 1 us, at the input |
|---|---|---|---|---|---|---|---|
| tt | 19.8835 | 25.970 dB | -0.583 % | 1.4e-5 uV | 4.8e-8 % | -15 mV | 2.2e-7 uV |
| slow | 19.8860 | 25.971 dB | -0.570 % | 0.038 uV | 1.3e-4 % | -15 mV | 0.29 uV |
| fast | 19.8587 | 25.959 dB | -0.707 % | 9.1e-5 uV | 3.0e-7 % | +15 mV | 9.4e-8 uV |

The model is linear by construction inside its swing. Its stages are linear, the tanh limits of its input stages are far from their knee once the loops have settled, and its output bends only within about 20 mV of out_high and out_low, which lie 0.23 V or more beyond the +/-0.3 V swing at every corner. The deviations above are therefore at the level of the solver's precision, and this record says nothing about the linearity of the transistors, which is not measured here. At slow the largest deviation is the first point, where the wake is still moving by 0.29 uV (input-referred) per us 11 us to 12 us after EN. The gain lies 0.57 % to 0.71 % below 20 because of the finite loop gains of the fitted op-amps (a0_buf about 1500 at the buffers' gate). The model bench at tt gives 25.97 dB for the model and 25.965 dB for the transistors (`signoff sim signoff/akagate.toml model --corner tt --samples 0`), so the transistors fall short by a similar amount. Both lie well inside the specification's 26 dB within 0.3 dB.

The points at tt:

| V(INP) - V(INN) (mV) | V(OUT) - V(REF) (mV) | Deviation from the line, at the input (uV) |
|---|---|---|
| -15.0 | -298.2523 | +1.4e-05 |
| -14.0 | -278.3689 | +1.1e-05 |
| -13.0 | -258.4854 | +7.4e-06 |
| -12.0 | -238.6019 | +4.5e-06 |
| -11.0 | -218.7184 | +2.1e-06 |
| -10.0 | -198.8349 | -2.5e-08 |
| -9.0 | -178.9514 | -1.8e-06 |
| -8.0 | -159.0679 | -3.2e-06 |
| -7.0 | -139.1844 | -4.3e-06 |
| -6.0 | -119.3010 | -5.2e-06 |
| -5.0 | -99.4175 | -5.8e-06 |
| -4.0 | -79.5340 | -6.2e-06 |
| -3.0 | -59.6505 | -6.3e-06 |
| -2.0 | -39.7670 | -6.3e-06 |
| -1.0 | -19.8835 | -6.1e-06 |
| 0.0 | -0.0000 | -5.7e-06 |
| +1.0 | +19.8834 | -5.2e-06 |
| +2.0 | +39.7669 | -4.5e-06 |
| +3.0 | +59.6504 | -3.8e-06 |
| +4.0 | +79.5339 | -3.0e-06 |
| +5.0 | +99.4174 | -2.0e-06 |
| +6.0 | +119.3009 | -1.0e-06 |
| +7.0 | +139.1844 | -7.7e-08 |
| +8.0 | +159.0678 | +9.2e-07 |
| +9.0 | +178.9513 | +1.9e-06 |
| +10.0 | +198.8348 | +2.9e-06 |
| +11.0 | +218.7183 | +3.8e-06 |
| +12.0 | +238.6018 | +4.6e-06 |
| +13.0 | +258.4853 | +5.3e-06 |
| +14.0 | +278.3688 | +5.9e-06 |
| +15.0 | +298.2522 | +6.3e-06 |

`make curves` draws the same run at tt as doc/curve_linearity.png (`signoff sim benches/records/records.toml linearity --corner tt --samples 0 --out build/curves/linearity -j 2`), the output against the input with its line and the deviation from the line.

## Duty cycle

The model wakes 100 times at tt. EN is high for 12.5 us in every 20 us and low for 7.5 us, and RST rises 0.5 us before each EN edge and falls 0.5 us after it. The bridge moves 4 us before each wake, with a 200 ns edge, to the next level of a fixed sequence. scripts/model_records.py draws the sequence with Python's random.Random(1), uniformly within +/-15 mV and rounded to 0.1 mV, and the levels are listed below as the measured V(INP) - V(INN).

Each wake is judged exactly as the wake bench judges one. Its final value is the mean of V(OUT) - V(REF) over 10 us to 12 us after EN, and its wake-up time runs from EN rising until the output stays within 0.1 % of that final value up to 12 us. EN stays high for 12.5 us, so that the whole of that window lies inside the wake and the definition needs no change. A wake still outside the band at 12 us is given 12 us. The error of a wake is its final value against 20 times V(INP) - V(INN) averaged over the same window, in percent. A wake fails when its wake-up exceeds 10 us or its error exceeds 0.5 % in size.

| Figure | Value |
|---|---|
| slowest wake-up | 4.668 us (wake 94, +11.6 mV) |
| fastest wake-up | 4.665 us |
| largest error | -0.585 % (wake 78, +0.1 mV) |
| smallest error | -0.580 % |
| failed wakes | 100 of 100, every one by its error, none by its wake-up |
| gain of the best line through the 100 wakes | 19.8835 |
| largest wake off that line, at the input | 1.4e-5 uV |

Every wake fails the 0.5 % bound, by 0.080 % to 0.085 %, because the model's gain is 0.58 % below 20 (see Linearity). The bound is kept and the failures stand as recorded. The wakes lie on one line to within the solver's precision and their wake-up times within 3 ns of each other, so the record shows no charge carried from one wake to the next.

The wakes, from the table of build/records/duty-cycle.md of the run above:

| Wake | V(INP) - V(INN) (mV) | Final V(OUT) - V(REF) (mV) | Wake-up (us) | Error (%) | Verdict |
|---|---|---|---|---|---|
| 0 | -11.0 | -218.718 | 4.667 | -0.583 | error -0.583 % |
| 1 | +10.4 | +206.788 | 4.667 | -0.583 | error -0.583 % |
| 2 | +7.9 | +157.079 | 4.667 | -0.583 | error -0.583 % |
| 3 | -7.3 | -145.149 | 4.666 | -0.583 | error -0.583 % |
| 4 | -0.1 | -1.988 | 4.665 | -0.580 | error -0.580 % |
| 5 | -1.5 | -29.825 | 4.666 | -0.582 | error -0.582 % |
| 6 | +4.5 | +89.476 | 4.666 | -0.583 | error -0.583 % |
| 7 | +8.7 | +172.986 | 4.667 | -0.583 | error -0.583 % |
| 8 | -12.2 | -242.579 | 4.667 | -0.583 | error -0.583 % |
| 9 | -14.1 | -280.357 | 4.668 | -0.583 | error -0.583 % |
| 10 | +10.1 | +200.823 | 4.667 | -0.583 | error -0.583 % |
| 11 | -2.0 | -39.767 | 4.666 | -0.583 | error -0.582 % |
| 12 | +7.9 | +157.079 | 4.667 | -0.583 | error -0.583 % |
| 13 | -14.9 | -296.264 | 4.668 | -0.583 | error -0.583 % |
| 14 | -1.6 | -31.814 | 4.666 | -0.582 | error -0.582 % |
| 15 | +6.6 | +131.231 | 4.667 | -0.583 | error -0.583 % |
| 16 | -8.1 | -161.056 | 4.667 | -0.583 | error -0.583 % |
| 17 | +13.4 | +266.439 | 4.668 | -0.583 | error -0.583 % |
| 18 | +12.0 | +238.602 | 4.668 | -0.583 | error -0.583 % |
| 19 | -14.1 | -280.357 | 4.668 | -0.583 | error -0.583 % |
| 20 | -14.2 | -282.346 | 4.668 | -0.583 | error -0.583 % |
| 21 | +1.2 | +23.860 | 4.666 | -0.583 | error -0.583 % |
| 22 | +13.2 | +262.462 | 4.668 | -0.583 | error -0.583 % |
| 23 | -3.6 | -71.581 | 4.666 | -0.583 | error -0.583 % |
| 24 | -8.5 | -169.010 | 4.667 | -0.583 | error -0.583 % |
| 25 | -2.3 | -45.732 | 4.666 | -0.583 | error -0.582 % |
| 26 | -14.1 | -280.357 | 4.668 | -0.583 | error -0.583 % |
| 27 | -8.3 | -165.033 | 4.667 | -0.583 | error -0.583 % |
| 28 | -1.9 | -37.779 | 4.666 | -0.582 | error -0.582 % |
| 29 | -0.1 | -1.988 | 4.665 | -0.580 | error -0.580 % |
| 30 | -8.0 | -159.068 | 4.666 | -0.583 | error -0.583 % |
| 31 | -8.1 | -161.056 | 4.666 | -0.583 | error -0.583 % |
| 32 | -8.4 | -167.021 | 4.667 | -0.583 | error -0.583 % |
| 33 | -1.2 | -23.860 | 4.666 | -0.582 | error -0.582 % |
| 34 | -6.3 | -125.266 | 4.666 | -0.583 | error -0.583 % |
| 35 | -14.4 | -286.322 | 4.668 | -0.583 | error -0.583 % |
| 36 | +10.1 | +200.823 | 4.667 | -0.583 | error -0.583 % |
| 37 | +1.7 | +33.802 | 4.666 | -0.583 | error -0.583 % |
| 38 | +4.3 | +85.499 | 4.666 | -0.583 | error -0.583 % |
| 39 | -9.4 | -186.905 | 4.667 | -0.583 | error -0.583 % |
| 40 | +14.8 | +294.276 | 4.668 | -0.583 | error -0.583 % |
| 41 | +10.8 | +214.742 | 4.668 | -0.583 | error -0.583 % |
| 42 | -11.4 | -226.672 | 4.667 | -0.583 | error -0.583 % |
| 43 | -5.0 | -99.417 | 4.666 | -0.583 | error -0.583 % |
| 44 | +6.6 | +131.231 | 4.667 | -0.583 | error -0.583 % |
| 45 | +6.3 | +125.266 | 4.666 | -0.583 | error -0.583 % |
| 46 | +13.1 | +260.474 | 4.668 | -0.583 | error -0.583 % |
| 47 | -2.3 | -45.732 | 4.666 | -0.583 | error -0.582 % |
| 48 | +9.9 | +196.846 | 4.667 | -0.583 | error -0.583 % |
| 49 | +5.1 | +101.406 | 4.666 | -0.583 | error -0.583 % |
| 50 | -5.9 | -117.313 | 4.666 | -0.583 | error -0.583 % |
| 51 | +2.6 | +51.697 | 4.666 | -0.583 | error -0.583 % |
| 52 | +11.5 | +228.660 | 4.668 | -0.583 | error -0.583 % |
| 53 | +10.4 | +206.788 | 4.667 | -0.583 | error -0.583 % |
| 54 | +0.2 | +3.977 | 4.667 | -0.584 | error -0.584 % |
| 55 | +2.7 | +53.685 | 4.666 | -0.583 | error -0.583 % |
| 56 | -14.0 | -278.369 | 4.668 | -0.583 | error -0.583 % |
| 57 | -7.7 | -153.103 | 4.666 | -0.583 | error -0.583 % |
| 58 | +8.9 | +176.963 | 4.667 | -0.583 | error -0.583 % |
| 59 | -2.6 | -51.697 | 4.666 | -0.583 | error -0.582 % |
| 60 | -9.8 | -194.858 | 4.667 | -0.583 | error -0.583 % |
| 61 | +1.5 | +29.825 | 4.666 | -0.583 | error -0.583 % |
| 62 | +6.1 | +121.289 | 4.666 | -0.583 | error -0.583 % |
| 63 | +5.2 | +103.394 | 4.666 | -0.583 | error -0.583 % |
| 64 | -3.8 | -75.557 | 4.666 | -0.583 | error -0.583 % |
| 65 | -1.8 | -35.790 | 4.666 | -0.582 | error -0.582 % |
| 66 | +0.3 | +5.965 | 4.667 | -0.583 | error -0.583 % |
| 67 | +8.4 | +167.021 | 4.667 | -0.583 | error -0.583 % |
| 68 | +0.6 | +11.930 | 4.666 | -0.583 | error -0.583 % |
| 69 | -3.2 | -63.627 | 4.666 | -0.583 | error -0.582 % |
| 70 | -0.3 | -5.965 | 4.666 | -0.582 | error -0.582 % |
| 71 | -14.1 | -280.357 | 4.668 | -0.583 | error -0.583 % |
| 72 | -13.7 | -272.404 | 4.668 | -0.583 | error -0.583 % |
| 73 | +6.1 | +121.289 | 4.666 | -0.583 | error -0.583 % |
| 74 | +14.5 | +288.311 | 4.668 | -0.583 | error -0.583 % |
| 75 | +2.8 | +55.674 | 4.666 | -0.583 | error -0.583 % |
| 76 | -3.2 | -63.627 | 4.666 | -0.583 | error -0.582 % |
| 77 | -9.9 | -196.847 | 4.667 | -0.583 | error -0.583 % |
| 78 | +0.1 | +1.988 | 4.667 | -0.585 | error -0.585 % |
| 79 | +14.5 | +288.311 | 4.668 | -0.583 | error -0.583 % |
| 80 | +8.1 | +161.056 | 4.667 | -0.583 | error -0.583 % |
| 81 | +1.2 | +23.860 | 4.666 | -0.583 | error -0.583 % |
| 82 | +10.8 | +214.742 | 4.668 | -0.583 | error -0.583 % |
| 83 | -8.0 | -159.068 | 4.666 | -0.583 | error -0.583 % |
| 84 | +0.4 | +7.953 | 4.666 | -0.583 | error -0.583 % |
| 85 | +13.6 | +270.415 | 4.668 | -0.583 | error -0.583 % |
| 86 | +2.3 | +45.732 | 4.666 | -0.583 | error -0.583 % |
| 87 | -1.2 | -23.860 | 4.666 | -0.582 | error -0.582 % |
| 88 | -6.9 | -137.196 | 4.667 | -0.583 | error -0.583 % |
| 89 | +1.4 | +27.837 | 4.666 | -0.583 | error -0.583 % |
| 90 | +13.7 | +272.404 | 4.668 | -0.583 | error -0.583 % |
| 91 | -14.8 | -294.276 | 4.668 | -0.583 | error -0.583 % |
| 92 | +8.5 | +169.010 | 4.667 | -0.583 | error -0.583 % |
| 93 | +9.6 | +190.881 | 4.667 | -0.583 | error -0.583 % |
| 94 | +11.6 | +230.648 | 4.668 | -0.583 | error -0.583 % |
| 95 | +7.2 | +143.161 | 4.667 | -0.583 | error -0.583 % |
| 96 | +9.3 | +184.916 | 4.667 | -0.583 | error -0.583 % |
| 97 | +0.6 | +11.930 | 4.666 | -0.583 | error -0.583 % |
| 98 | +1.8 | +35.790 | 4.666 | -0.583 | error -0.583 % |
| 99 | -2.2 | -43.744 | 4.666 | -0.583 | error -0.582 % |

## Checks that the records can fail

Each record was run again with its own make target in a scratch copy of the project holding one deliberate break. None of these copies is committed.

| Break | Record | Figures |
|---|---|---|
| the card carries half of R4, so the difference stage has half its gain (write_card of scripts/model_params.py) | `make linearity` | gain 9.9447 (-50.28 %) at tt, 9.9462 at slow, 9.9318 at fast, deviations unchanged |
| same | `make duty-cycle` | largest error -50.28 %, failed wakes 100, line gain 9.9447 |
| the output bends at out_high = 0.85 V, inside the swing at tt and fast (write_card of scripts/model_params.py) | `make linearity` | largest deviation 1983 uV (6.61 % of full scale) at +15 mV at tt, 3803 uV (12.68 %) at fast, 3.29 uV (0.011 %) at slow, where REF is 0.54 V and the bend lies just beyond the swing |
| RST raised before the first wake and never dropped (benches/records/duty_cycle.sp) | `make duty-cycle` | the output stays at REF, every wake fails with an error of -100 % and a wake-up of 10.32 us, failed wakes 100 |

With RST held the final value is close to zero, so the 0.1 % band is far below a microvolt and the wake-up figure of 10.32 us has no meaning of its own. The error of -100 % is the figure that shows the break.

## Not run

The transistors' linearity and a duty-cycled run of the transistors are not made. The duty-cycled record runs at tt only.
