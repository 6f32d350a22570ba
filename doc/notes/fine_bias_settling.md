# Fine steps settled slowly through the PMOS bias filter

With 1 pF on both filtered gates of the fine cell, a 16-code step at band 19 took about 2 ns to settle within 0.02% at tt, set by the PMOS side (300 ohm and 1 pF behind a diode of about 400 ohm). The bench's code search then read the slope 13% low and missed 5.0 GHz by 2.5 LSB. The PMOS filter capacitor was halved to 500 fF, which brings the step within 0.04% after 1.5 ns, and the bench waits 1.8 ns after a fine step.

Runs: band 19, codes 131 then 147 at tt, per-period frequency after the step (scratch, schematic).
