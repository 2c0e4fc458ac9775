# Wake runs outside CI

These runs check the wake sequence in cases that CI does not hold as rows. All are on the schematic at tt.

## RST low at EN rising

`signoff sim signoff/akagate.toml wake --corner tt --samples 0 --at rst_wake=0` keeps RST low for the first wake, so the reset comes from EN and bias-ready alone. The gates were released 2.15 us after EN (3.39 us with RST held 0.5 us after EN), vfg moved 0.65 mV in the last 0.5 us before release, the gain was 25.966 dB and t_wake was 4.14 us, against 25.966 dB and 4.38 us in the normal wake.

## Re-wake 0.5 us after EN falls

`signoff sim signoff/akagate.toml wake --corner tt --samples 0 --at en_low=0.5u` makes the EN-low pulse at 25 us last 0.5 us. The output 9.5 us after EN rose again (35 us to 36 us) was within 0.00017 % of the first wake's final value, so the second wake went through a full reset.

## Tolerance

The deck that `signoff sim signoff/akagate.toml wake --corner tt --samples 0` wrote (build/signoff/akagate.sim.wake/spec/wake/tt/run.sp) was run again by hand with reltol halved to 5e-5 in its .option line (`ngspice -b`, with the kit's .spiceinit beside it and PDK=ihp-sg13g2). t_wake moved from 4.38188 us to 4.37849 us (-0.08 %), and the gain stayed at 25.9656 dB.

## Mismatch at slow

The balance switch of each buffer keeps its first stage from railing during reset. The whole `signoff run` wakes 10 mismatch samples at slow for the rows short_rst_pulse_mismatch and short_en_pulse_mismatch. In those runs (read from their run.log files) the wake gain stayed between 25.948 dB and 25.973 dB, t_wake reached 8.92 us against 7.24 us for nominal devices, and the untrimmed offset reached 1.82 mV at the input. The wake_up row is judged on nominal devices only, so the mismatch margin to its 10 us limit (1.1 us) is recorded here.
