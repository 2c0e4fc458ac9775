# akagate_fgbuf design notes

The first cut had a plain NMOS mirror (w=16u l=4u) and a 5 kohm nulling resistor. After release at tt its pair of buffers settled to a gain of 4.958 instead of 5 (-0.85 %), and the common-mode loop had 54 degrees of phase margin at tt and 49 degrees at slow.

The gain error comes from an open-loop gain of 59 dB against a differential feedback factor of (Ca - Cc)/(Ca + Cc + Cb) = 0.13. The sg13_lv NMOS models show an Early voltage near 2 V at 5 uA that barely improves from L = 0.5 um to 8 um, so the mirror limits the first stage to about 32 dB, and the 120 kohm load limits the second stage to about 27 dB. A 10 kohm rppd under each mirror device, with the mirror widened to w=32u so that the pair keeps its headroom, raised the open-loop gain to 63 dB and cut the error to -0.54 % at tt. A cascode does not fit, because at slow with a 0.25 V input common mode the gates sit at 0.03 V and the pair has about 0.1 V of drain headroom.

The common-mode loop crosses near 3.5 MHz, close to the output pole. Raising the nulling resistor to 15.7 kohm moved the zero onto that pole and gave at least 63 degrees in common and differential mode at every corner.

The pair was first drawn as w=30u l=10u. At 5 uA its abs(Vgs) of 0.54 V draws 394 pA of gate current, whose shot noise alone gives 15 uV per device at Cs = 40 pF. The same area as w=100u l=3u runs at 0.37 V and 64 pA and gives 7.4 uV.


The drawn buffer is judged by the buffer_loop bench with its drawn twin as load; its margins are in the design note "akagate_fgbuf layout", section Phase margin.
