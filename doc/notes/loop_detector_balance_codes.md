# Loop decisions judged about zero rather than the detector's balance

The loop bench counted a decision against its error when the error lay more than 1 ps from zero on the other side. A bang-bang loop settles where its detector decides each way equally often, so a detector whose balance is not at zero has every compare between zero and its balance counted against it. The settling run at tt settled at a mean of -1.30 ps and had 31 of 95 judged compares counted against.

loop.sign_errors and loop.judged_compares now take the detector's balance, one number or one for each compare, and judge each error by its distance from it, still with the 1 ps threshold. The balance is measured on transistors at the corner by benches/loop/balance.py at the DTC codes that the modulator issues at the loop's word (100, 67, 33 and 133 at 18.25 with G = 133 at tt). Its deck (benches/loop/balance.sp) holds the DTC, the detector and the bias with the ring's and the fine DAC's diodes as transistors, and the divider's release stage clocked by the DTC output, whose output pair drives the detector's data from a buffered source as in the transistor divider. A calibration run of one cycle a code measures each code's clock edge and the data path's delay. A coarse pass then puts the data edge 5 lags from -4 to +4 ps about each code's clock edge, and a fine pass 7 lags across the split that the coarse pass found, with the codes in the loop's order and the lags of each code shuffled (seed 7), so that the latch's previous decision varies as it does in the loop. The lag is measured as the loop measures its error (div_out minus dtc_out at half the supply), the decision is read from the latch's precharged outputs, and each code's balance is taken with the split of the dtc bench's detector sweep. The loop's balance is their mean over a modulator cycle.

| Corner | Codes (G) | Balance at each code (ps) | Mean (ps) | CPU |
|---|---|---|---|---|
| tt | 100, 67, 33, 133 (133) | +0.41, +0.69, +0.37, +0.39 | +0.47 | 177 s |
| slow | 78, 52, 26, 104 (104) | +0.36, -0.11, +0.29, -0.07 | +0.12 | 154 s |
| fast | 127, 85, 42, 169 (169) | +0.75, +0.91, +0.62, +0.91 | +0.80 | 203 s |

The table's figures were made with a coarse pass of 9 lags from -6 to +6 ps. Every balance lies within 1 ps of zero, so the coarse pass now takes 5 lags from -4 to +4 ps, which leaves the fine pass a bracket of 2 ps and a spacing of 0.33 ps. At tt this gives +0.48, +0.21, +0.46 and +0.44 ps at codes 33, 67, 100 and 133, a mean of +0.40 ps, in 133 CPU-s (13 s calibration, 51 s coarse, 68 s fine). Code 67 moved by 0.48 ps with the other lags and their order, and the mean by 0.07 ps. At fast (loop bench, an earlier working state of this revision) it gives +0.47, +0.87, +0.26 and +0.52 ps at codes 42, 85, 127 and 169, a mean of +0.53 ps against +0.80 ps, in 152 s against 203 s, so the trim moves the fast mean by 0.27 ps, more than the fine spacing.

The balance with the transistor divider's output stage lies within 1 ps of zero at every code and corner, so the -1.30 ps at which the settling run settles is not the detector's balance with that data drive. The settling run's data comes from the stand-in divider through 3 kOhm, whose edge differs from the output inverters' edge, and that part of the offset is not measured here.

Runs: benches/loop/balance.py by hand at each corner (9 coarse lags) and at tt (5 coarse lags) with the corner's header and the schematic cells (scratch, schematic), after the loop bench's own DTC table for G.
