# Offset stored by each reset

Each reset ties the floating gates to vfg and stores whatever differential gate voltage is left at release, multiplied by the buffers' noise gain, as output offset. Two resets of the same die should store the same offset. The wake bench checks this with a 100 ns RST pulse at 14 us and a 100 ns EN-low pulse at 25 us, comparing the output after each with the first wake's (rows short_rst_pulse and short_en_pulse at every corner, nominal devices, and short_rst_pulse_mismatch and short_en_pulse_mismatch at slow over 10 mismatch samples). The limit of 0.1 % of a 300 mV output is 15 uV at the input, below the noise row.

## Finding

The nominal runs met the rows from the start. Under mismatch at slow the first cut missed them: an output after the EN-low pulse up to 1.23 % away from the first wake's (0.19 mV at the input), and up to 0.56 % after the RST pulse. In one sample the differential voltage of A1's gates at release was -281 uV, -132 uV and +78 uV at the three releases, while vfg was the same to 50 uV.

## Cause

Each gate followed vfg through its own 0.5/0.13 reset switch, about 7 kohm against 65 pF, a time constant of about 0.46 us at slow. At power-up and after the EN-low pulse the gates start far from vfg (up to 0.25 V), so 3 us of reset left a few hundred microvolts. The switches of a pair differ by several percent under mismatch, so the two gates of a pair were left at different distances from vfg, and that difference depended on where they started.

## Attempts

| Attempt | Change | Worst error after RST / EN-low pulse, 10 samples |
|---|---|---|
| 1 | none (0.5 um gate switches, ready latch) | slow 0.56 % / 1.23 % |
| 2 | ready latch removed (see akagate_bias.md) | slow 1.57 % / 3.48 %, tt 0.87 % / 2.17 %, fast 1.12 % / 3.30 % |
| 3 | gate switches 4 um | slow 0.53 % / 0.95 %, tt 0.25 % / 0.30 %, fast 0.23 % / 0.49 %; vfg then rang and moved 9.1 mV in the last 0.5 us before release at fast |
| 4 | and a 1 kohm isolation resistor at the vfg driver | slow 0.030 % / 0.073 %, tt 0.009 % / 0.021 %, fast 0.008 % / 0.031 % |

Each line comes from `signoff sim signoff/akagate.toml wake --corner CORNER --samples 10` on the schematic. The errors of attempts 1 and 2 are from different mismatch draws of the same seeds, because the netlists differ. With attempt 4 both mismatch rows are met at slow in CI.

With the capacitors split into repeated 2 pF units for the drawn buffer, each unit takes its own mismatch draw. With the first ready timer (19 x 19 um) one sample at slow then gave 0.134 % after the EN-low pulse. With the timer lengthened to 21 x 21 um (akagate_bias.md) the worst of the 10 samples is 0.017 % after the EN-low pulse and 0.006 % after the RST pulse (`signoff run signoff/akagate.toml`, rows short_en_pulse_mismatch and short_rst_pulse_mismatch). The cause of the 0.134 % sample was not isolated further.
