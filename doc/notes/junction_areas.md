# Junction areas

The as, ad, ps and pd of every MOS in akagate_bias, akagate_fgbuf, akagate_diffamp and akagate_rnet follow the diffusion strips that the kit's sg13_lv PCell draws. A device of ng fingers has ng+1 strips, each as wide as one finger (w/ng, taken as at least 0.15 um). The two outer strips are 0.34 um long (contact, its enclosure in Activ and its spacing to poly), and the inner strips between two gates are 0.38 um long. Area is strip width times length, and perimeter is the whole outline of each strip, gate edge included.

Rule: the source takes the outer strips, so for even ng the source gets ng/2+1 strips and the drain the ng/2 inner ones, and for odd ng each terminal gets (ng+1)/2 strips with one outer strip each.

| ng | as, ps (source) | ad, pd (drain) |
|---|---|---|
| odd | wf (0.34 + 0.38 (ng-1)/2), 2 (wf (ng+1)/2 + 0.34 + 0.38 (ng-1)/2) | the same as the source |
| even | wf (0.68 + 0.38 (ng-2)/2), 2 (wf (ng/2+1) + 0.68 + 0.38 (ng-2)/2) | 0.38 wf ng/2, ng (wf + 0.38) |

Here wf is the finger width in um, areas are in um2 and perimeters in um. These are the expressions that the kit's sg13_lv model cards apply when as is left at zero, with their lengths z1 = 0.34 um and z2 = 0.38 um and minimum width 0.15 um. The drain is the signal node of most of these devices, so it carries the smaller junction.

The values used before treated every terminal as one 0.3 um strip of the full width. With the strips above, the typical wake (`signoff sim signoff/akagate.toml wake --corner tt`) gave a gain of 25.966 dB and a wake time of 4.345 us, against 25.966 dB and 4.382 us with one strip per terminal.
