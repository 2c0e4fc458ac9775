# Single floating-gate noise

One sg13_lv_pmos gate was coupled to its input plate by Cs and to REF by Cb = Cs/2, both cap_cmim. The device carried 5 uA with its n-well on the source, the drain at 0.3 V and the gate at 0.35 V (tt, 27 C). The gate was held by a noiseless 1 Tohm bench resistor plus a noiseless bench current source equal to the gate current read from a first operating point with the gate forced, which left the gate within 4 uV of its target. The deck (title line "single floating gate noise") integrates the input-referred noise of .noise from 10 Hz to 1 kHz.

An rppd of 10.35 kohm gave 13.10 nV/sqrt(Hz) in .noise against 13.10 nV/sqrt(Hz) from 4kTR, and a bench resistor with noisy=0 gave zero.

| Device | Area | abs(Vgs) | Gate current | Cs = 16 pF | Cs = 24 pF | Cs = 40 pF |
|---|---|---|---|---|---|---|
| w=30u l=10u ng=3 | 300 um2 | 0.54 V | 394 pA | 35.5 uV | 24.1 uV | 15.1 uV |
| w=60u l=10u ng=6 | 600 um2 | 0.47 V | 427 pA | 36.7 uV | 24.7 uV | 15.1 uV |
| w=60u l=5u ng=6 | 300 um2 | 0.42 V | 126 pA | | | 9.3 uV |
| w=100u l=3u ng=10 | 300 um2 | 0.37 V | 64 pA | | | 7.4 uV |

Shot noise of the gate current dominates every row. It falls as 1/Cs and depends on abs(Vgs) far more than on area, so doubling the area at L = 10 um buys nothing. The pair of akagate_fgbuf therefore uses w=100u l=3u ng=10, which keeps 300 um2 and fingers of 10 um. Four such devices add to about 15 uV rms, against 30 uV for the w=30u l=10u device.
