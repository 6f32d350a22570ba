# Fine cell loses its tuning when its share nears 50%

The first ring had a heavy fine node (about 200 fF at band 0, with a 640-fin stage after it) and was starved for a 50% share at code 0, as planned. In the schematic at tt the fine node n5 never reached either rail (0.17 V to 0.60 V at every band). Once the ramp cannot finish before the other four stages turn it round, the fine delay follows the other stages instead of the fine current, so the share sticks near 50% and the fine span fell to 6.7% at band 63. A symmetric current-starved stage can only swing rail to rail below about a 50% share.

The fix was a lighter fine node (320-fin fine inverter and following stage, 40 fF fixed load) and a design point of about 45% at code 0 and 42% at code 255. The head is given 2.4 times the foot's mirror gain, so the rising edge always completes. Balancing the two edges was tried and gave 0.13 V to 0.57 V swings again with a 6.5% span.

Runs: ring with ideal i_fine at tt, bands 0 and 63, i_fine 1.4 to 5.4 mA (scratch, schematic).
