# akagate_diffamp design notes

## Open-loop gain

The first attempt was a plain PMOS-input Miller two-stage op-amp. It gave a difference-stage gain of 3.92 instead of 4.000 at tt, a 2 % error. The noise gain of 11 asks for an open-loop gain above about 3700 to stay within 0.3 %, and the two-stage reached about 550. The sg13_lv NMOS has an intrinsic gain of only 30 to 50 at these currents, even at L = 16 um, so the simple mirror limits the first stage to about 45. The 100 kohm load and the network also hold the output stage near 17. A wide-swing NMOS cascode on the mirror raised the gain to about 2800, but the cascode left too little headroom under the second-stage gate at the fast corner, and the error stayed between 0.4 % and 1 %.

The fix is a third stage. A 2 uA NMOS stage with a PMOS mirror gives a non-inverting gain of about 70 between the first stage and the output NMOS. Two Miller capacitors (nested Miller) compensate it. The gain error is now below 0.06 % at every corner.

## Feedback pole of the network

Using rppd units 2 um wide, the distributed capacitance of R4 (480 kohm) put a pole in the feedback factor near 650 kHz, and the phase margin was 50 degrees at slow. At a fixed resistance the area of a unit scales with the square of its width, so the units were narrowed to 1 um (40 kohm, l = 154.5 um). This moved the pole to about 2 MHz. The outer Miller capacitor was also raised to 3 pF, and the margin is now 66 degrees or more.
