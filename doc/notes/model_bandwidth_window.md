# Bandwidth out of its window at the ends of sigma_t

The model bench evaluates L(z) at sigma_t = 1.6 and 2.9 ps, at 4.0, 4.5 and 5.0 GHz, with track_gain set from the fine gain that two 32-cycle counts at codes 32 and 224 would give at either sign of their worst error. The bandwidth came out at 3.20 to 7.28 MHz at tt, 3.07 to 6.93 MHz at slow and 3.26 to 7.14 MHz at fast, against 3.5 to 6.5 MHz. The phase margin was 55.1 deg or more everywhere.

A bang-bang loop's gain is inversely proportional to sigma_t, so the window of 1.6 to 2.9 ps spans 1.81 to 1 in gain where the row allows about 1.86 to 1. With Kp K_DCO / f exactly 5e-5 the loop spans 3.62 to 6.16 MHz, which leaves about 3% of gain error at the low end and 5% at the high end. The counts differ by about 17 to 21 steps of two DCO cycles, so their worst error of two steps is 9 to 12%, and track_gain moves Kp in steps of 1/64 LSB, about 11% at its value of 9. Either alone takes an end of the window out.

No fix is built. The loop's gain error can be cut by a finer Kp step (track_gain in 1/256 LSB) and a longer count (128 cycles gives about 2.5%), and the window of sigma_t can be narrowed once the jitter budget gives sigma_t at each corner, since the row is judged at the detector's jitter. Until then the row stands in signoff/pending with these figures.

Runs: model bench at tt, slow and fast (signoff sim, model figures from schematic parameters).
