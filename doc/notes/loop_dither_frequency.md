# Ring slower with the fine code dithering than with it held

At slow the transistor run's start runs measured the ring with the fine code held at 212 and then at 197, and set the preset to 197.40 (six fraction bits of 25/64). In the ten cycles that followed, with the code dithering between 197 and 198 and the tracking Kp of 1/8 code on top, the detector error climbed about 2 ps a cycle, from -2.8 to +17.5 ps, so the ring ran about 0.05% (1.6 codes) slower than the held codes promised. At tt the same steps left a drift of about 0.5 ps a cycle. The counts and decisions were right at both corners, so lock_count and lock_sign are met there, but the run does not start as close to lock as its preset suggests.

The cause was not isolated. Each dither step moves bits 0 and 1 of the DAC, and a fine step takes about 1.5 ns to settle through the fine cell's PMOS bias filter (see Fine steps settled slowly through the PMOS bias filter), so the mean current over a cycle need not be the mean of the held codes. A start run that dithers before its first compare, or a bias chain that settles within a ring period, would show it.

Runs: loop bench at slow and tt, start runs and transistor runs of this revision (scratch, schematic).
