# Settling runs with 40-cycle gears

The settling run spent 128 of its 200 reference cycles in gears 1 and 2, 64 each as the cold start has them, while the rows read only its last 64 compares. With 40-cycle gears it runs 152 cycles, and the mean of gear 2's last 16 cycles still reaches tracking settled.

| Settling run (schematic) | tt | slow | fast | tt, wire scale 2 |
| --- | --- | --- | --- | --- |
| lock_error_ps, 64-cycle gears (clean-clone run of a7f99b6) | -0.570 | -1.067 | -0.753 | -0.044 |
| lock_error_ps, 40-cycle gears | -0.365 | -1.223 | -0.638 | 0.156 |
| max_error_ps, 64-cycle gears | 1.94 | 3.24 | 3.21 | 2.02 |
| max_error_ps, 40-cycle gears | 1.86 | 3.13 | 2.18 | 2.16 |

A behavioural model of the gears, with the tracking gain of 1/8 code, a loop delay of 2.1 cycles and up to 1 ps of detector noise, settled from -30 ps in 40-cycle gears in every case of presets up to 0.45 code off, and left a mean over 2 ps in a third of the cases with 32-cycle gears, so the gears were not shortened further.

The change moved the points at which the solver stops. At fast the settling run stopped with the time step too small at 559 ns under the 7 ps cap with a truncation tolerance of 2, after 373.6 CPU-s, and ran through under the 5 ps set in 568.5 CPU-s from the phase that the 7 ps start run had set (first compare -28.76 ps), so the fast settling run now starts under the 5 ps set and its start run keeps the 7 ps set. At tt a settling run under KLU stopped at a step failure after 341.8 CPU-s, where the same deck under Sparse had run through, so KLU is kept to the decks whose blocks are all transistors, where it saved 13.5% of a zero-gain run (294.7 against 340.7 CPU-s, ring edges within 0.04 ps) against 2.5% of a settling run.

Runs: loop bench at tt, slow and fast with 40-cycle gears (schematic), a settling deck at tt run under KLU beside the same deck under Sparse, and the gear model in numpy (scratch).
