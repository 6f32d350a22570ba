# Frequency error left to the phase-hit ladder

The ladder first kept the tracking Ki through every climb, so that a phase hit leaves the integrator where it was. A step of the ring by -0.3% in lock (tb_lock, seed 3) is 1.75 counts in 64 cycles, under the count check's 2, and more than gear 1's Kp of 6 codes (0.24%) can hold, so the loop stayed in gear 1 with the phase running away and no loss.

A climb now integrates at its gear's own Ki once its run outlasts 80 decisions, longer than gear 1 takes to pull in a hit of one DCO period (about 65), and a climb that repeats the last one's sign within 256 cycles of its return does so from its start. Steps of +/-0.1% are now taken up in 1000 to 1028 ns with no loss. A step of -0.3% is taken up, but in 2.7 us with the phase up to 640 ps off, because gear 1's Ki winds up over the long return and the next climb takes it back. The fault is not mended, and such a step is neither a loss nor a fast relock.

Runs: tb_lock with steps of -0.05, +/-0.1, +0.2, -0.3 and +0.33% at edge 400 (Icarus, behavioural DCO), before and after the change.
