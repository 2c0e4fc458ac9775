# Wake runs outside CI

These runs check the wake sequence in cases that CI does not hold as rows. All are on the schematic, at tt unless stated.

## RST low at EN rising

`signoff sim signoff/akagate.toml wake --corner tt --samples 0 --at rst_wake=0` keeps RST low for the first wake, so the reset comes from EN and bias-ready alone. The gates were released 2.14 us after EN (2.39 us with RST held until 0.5 us after EN), vfg moved 1.51 mV in the last 0.5 us before release, the gain was 25.967 dB and t_wake was 3.82 us, against 25.967 dB and 4.30 us in the normal wake.

## Re-wake 0.5 us after EN falls

`signoff sim signoff/akagate.toml wake --corner tt --samples 0 --at en_low=0.5u` makes the EN-low pulse at 25 us last 0.5 us. The output 9.5 us after EN rose again (35 us to 36 us) was within 0.00014 % of the first wake's final value, so the second wake went through a full reset.

## Common mode at the slow corner

The wake bench centres its bridge on the parameter vcm. At slow, `signoff sim signoff/akagate.toml wake --corner slow --at vcm=0.25,0.8 --samples 0` gave 25.954 dB and 7.57 us at 0.25 V, and 25.965 dB and 7.64 us at 0.8 V, against 25.966 dB and 7.23 us at mid-supply. The plates step by up to 0.29 V on release at these ends, which lengthens the settling by about 0.4 us.

## Shorter reset toward the 2 us stretch

The ready timer starts when RST falls, because HOLD (RST or not EN) clears it, and it releases the gates 2.39 us after EN at tt. The loops then take about 1.9 us to settle to 0.1 %, so no reset shorter than about 0.1 us after EN meets the 2 us stretch at tt. One attempt was made on a copy of the netlist, with the timer cleared by PD alone, so that it runs from EN, and with a smaller timer capacitor (`signoff sim signoff/akagate.toml wake --corner tt --samples 0` on each copy).

| Timer capacitor | t_wake | vfg moved in the 0.5 us before release | Output after a 100 ns RST pulse |
|---|---|---|---|
| 19 x 19 um (as built, from EN) | 3.82 us | 1.51 mV | 0.30 % |
| 14 x 14 um | 2.99 us | 17.3 mV | 0.31 % |
| 12 x 12 um | 2.74 us | 72.3 mV | 0.29 % |

Every variant misses the stretch, and each breaks the short_rst_pulse row (0.1 %), because a short RST pulse no longer restarts the timer and the gates are released after only 100 ns on vfg. The shorter timers also release the gates before vfg has settled. The timer therefore still starts at RST falling, and wake_up_stretch stays unmet at 4.30 us (tt).

## Tolerance

The deck that `signoff sim signoff/akagate.toml wake --corner tt --samples 0` wrote (run.sp in its run folder) was run again by hand with `ngspice -b`, with the kit's .spiceinit beside it and PDK=ihp-sg13g2, changing only the reltol of its .option line.

| reltol | t_wake | gain |
|---|---|---|
| 1e-4 (as in CI) | 4.300 us | 25.9667 dB |
| 5e-5 | 4.078 us | 25.9667 dB |
| 2.5e-5 | 4.064 us | |

Halving reltol moves t_wake by 5.2 %, more than the 1 % that the settling band needs, and the gain not at all. The cause is the response, not the solver. In the -15 mV wake the output undershoots its final value by 0.300 mV about 4.3 us after EN, and the 0.1 % band there is 0.3003 mV wide, so that the undershoot touches the band edge. At reltol 1e-4 its peak is 0.301 mV and the wake is counted to 4.30 us, while at 5e-5 it is 0.299 mV and the wake ends at 4.04 us (the +15 mV wake, 4.078 us, then sets the figure). Both waveforms agree to about 0.03 mV everywhere. The figure that CI reports is the later of the two readings. A response whose undershoot lies off the band edge is needed before the figure is well conditioned at tt, and it is not built.

## Mismatch at slow

The balance switch of each buffer keeps its first stage from railing during reset. The whole `signoff run` wakes 10 mismatch samples at slow for the rows short_rst_pulse_mismatch, short_en_pulse_mismatch and wake_up_mismatch, which holds the slowest of them to 10 us.

## CPU budget with the extracted buffers

With both input buffers extracted, a wake run costs about 3.6 times the CPU of the schematic per time point, because the drawn transistors are extracted finger by finger. The first run of the wake bench, which went on to 36 us through the short RST and EN-low pulses, then took 135 s at slow, over the 2 CPU minutes that CI allows a run. The pulses now run only where a row sets pulses = 1, so that a plain wake covers 2 x 13 us. In `signoff run signoff/akagate.toml` the longest wake run took 78.6 s and the longest start-up run 79.7 s (CI log, CPU time of each bench run).
