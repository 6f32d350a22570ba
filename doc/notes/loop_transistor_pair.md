# Transistor run paired with a zero-gain run

The ten transistor cycles of the loop bench ran in tracking, where a decision moves the fine code by 1/8 of a code and the phase by about 0.17 ps a cycle at tt (0.19 at slow, 0.18 at fast). A fine code held for a cycle by the dither moves it by up to 1.4 ps, the DTC's rounding by up to 0.8 ps, and the ring drifted by 0.6 to 0.8 ps a cycle, so the run could not show its correction. After the +10 ps step its error moved away from zero (+8.77 to +11.88 ps at slow and +5.97 to +9.22 ps at fast, clean-clone run of a7f99b6), and lock_sign was met on the filter word and on period moves below the period noise of the step cap.

The ten cycles now run in gear 2, whose Kp of one code a decision moves the phase about 1.4 ps a cycle, beside a run of the same deck, preset, word and reference steps with both gains at zero. The difference of the two runs cancels the DTC's rounding, the divider's ratio pattern and the ring's drift, and leaves the loop's correction. Each decision is judged on the difference, and the zero-gain run gives the preset's residual frequency error.

## Preset with no fraction bits

The first pair at tt was preset to 183 and 49/64 at N.f = 18.25. The difference followed the two runs' code difference within 0.4 ps in every interval, but gear 2's integrator (1/32 code a decision) reaches the code through the dither of its fraction, at cycles that differ between the two runs. In two of the nine judged intervals one run carried and the other did not, so both held the same code where the decision asked for a step, and the difference moved by -0.04 and -0.16 ps.

| Interval after compare | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| gear-2 run's code less the zero-gain run's | -1 | -1 | -1 | -2 | 0 | +1 | 0 | +1 | +2 |
| move of the difference (ps) | +1.07 | +1.32 | +1.36 | +2.35 | -0.04 | -1.22 | -0.16 | -1.17 | -2.63 |

With a whole preset code the zero-gain run holds one code throughout, and the gear-2 run's code differs from it by exactly one code each cycle in the direction of the decision, and by two after the first decision, whose integrator step takes the code below the preset's whole part. The integrator's fraction stays within one code over the ten cycles, so no later carry differs. The preset is therefore the settling run's mean code rounded, and the word is set to the ring's frequency there instead of the code to the word.

## Word from the start run

One start run at the preset code, with both gains at zero, measures the ring over four cycles from the second after its first compare, where the DTC and the ratio switch as in the pair. The word nearest that frequency in the modulator's 16 fraction bits is the pair's. Up to the divider's release the logic drives the same codes at any word, so the release and the divider's first edge stay where the start run had them. Only the DTC code of the first compare moves, with the modulator's first residue, and the reference step that places the first compare at -6 ps takes the code's change times the DTC's LSB into account. The bench checks that the start run's DTC took the code of the modulator's first step.

Moving the code to the word instead, by the fitted fine step from a start run at another code, left the zero-gain run's ring 0.11 codes fast at tt (start run at 189, pair at 184) and 0.22 codes slow at slow (159 and 149). The fitted step is taken at codes 112 and 144, and the moves were 5 and 10 codes. With the word set at the preset code from the first three cycles after the first compare, the zero-gain run's ring was 0.04 codes slow at tt, 0.20 codes slow at slow and 0.11 codes slow at fast (at 0.034 to 0.036% of the frequency a code). At slow the ring slows by about 0.2 of a code over the first two cycles after the release (4.5815, 4.5808 and 4.5803 GHz in the start run's first three cycles), and the word of the pair moves the DTC's codes and the ratio pattern, which moves the ring by up to about 0.1 of a code in single cycles. Taking the ring's frequency from the first and last edges of a window also left up to 0.1 of a code, because the solver's interpolation moves single edges by up to 0.45 ps, so every ring frequency is now taken from a least-squares line through the edges, and the start run skips its first cycle. Where the zero-gain run still finds the ring more than a tenth of a code off, the bench trims the word by that residual and repeats the zero-gain run once.

## Reading the correction

Decision k is read by the logic on reference edge k + 1, and the fine code it sets holds until edge k + 2, so it moves the phase between compares k + 1 and k + 2. The detector's own errors carry solver noise at their DTC and divider edges: over the tt pair at 184 the two runs' DTC edges differed by up to 0.17 ps, and the divider edges by up to 0.2 ps against the ring's own edges. The ring's edges are counted alike in both runs, because both start from the same state, so the lag of the gain run's ring behind the zero-gain run's is read on them.

The code reaches the ring about 0.1 ns after its edge and settles with a time constant of about 0.5 ns, and more slowly across a carry of the fine DAC: at slow the step from 159 to 161, across the carry into bit 5, took about 1.5 ns. Read at the same time after each edge, some of each step falls into the next interval. The table gives the moves for the last decision before the change of sign, for the change itself, and for the other decisions, against the half code (0.69 ps at tt and 0.70 ps at slow, at 0.034% and 0.035% of the frequency a code) that a decision must move.

| Reading | tt, before | tt, change | tt, others | slow, before | slow, change | slow, others |
| --- | --- | --- | --- | --- | --- | --- |
| compares' own difference | +0.93 | -0.73 | 1.05 to 1.55 | +1.28 | +0.13 | 1.28 to 1.83 |
| lag at 0.6 ns after each edge | +1.25 | -1.17 | 1.26 to 1.45 | +2.11 | -0.75 | 1.28 to 1.50 |
| lag at 1.0 ns after each edge | +1.03 | -1.24 | 1.27 to 1.49 | +2.20 | -1.10 | 1.31 to 1.49 |
| lag gained from 1.5 ns after each edge to the next, per period | +1.24 | -1.31 | 1.31 to 1.48 | +1.51 | -1.37 | 1.36 to 1.52 |

The tt columns are the pair at 184 (word 18.251480) and the slow columns the slow bench run's pair at 160 (word 18.322159). The bench takes each decision's move from the last row: the lag gained over the part of its interval after the fine path has settled within 0.04% (1.5 ns), scaled to the whole period. It prints the compares' errors of both runs and their difference beside it.

## Results

| Loop bench run of commit e547b64 (schematic) | tt | slow | fast |
| --- | --- | --- | --- |
| preset code, word | 190, 18.289368 | 160, 18.322205 | 145, 18.259781 |
| preset_error_codes (zero-gain run's ring, no retrim) | -0.044 | -0.052 | -0.005 |
| gear-2 run's errors (ps) | -5.94 -4.81 -2.23 -1.07 -0.17 12.56 11.87 11.91 10.24 10.63 7.30 | -5.84 -6.43 -1.49 -2.92 0.64 11.79 11.34 10.03 10.68 6.01 6.89 | -6.13 -5.61 -2.07 -1.47 0.21 10.74 12.99 10.78 9.72 8.66 8.29 |
| zero-gain run's errors (ps) | -5.94 -4.78 -4.88 -5.05 -5.36 6.35 4.35 5.50 5.24 6.71 4.85 | -5.84 -6.43 -4.85 -8.11 -6.01 3.86 3.28 3.45 5.54 2.16 4.62 | -6.13 -5.64 -4.86 -6.02 -5.91 3.34 4.22 3.42 3.61 4.20 5.18 |
| difference (ps) | 0.00 -0.03 2.65 3.98 5.19 6.20 7.52 6.41 4.99 3.93 2.45 | 0.00 -0.00 3.36 5.19 6.65 7.93 8.06 6.59 5.13 3.85 2.26 | 0.00 0.03 2.78 4.54 6.12 7.40 8.77 7.36 6.11 4.46 3.11 |
| settled moves of decisions 0 to 8 (ps) | 2.67 1.27 1.22 1.21 1.30 -1.41 -1.33 -1.40 -1.50 | 2.79 1.39 1.38 1.51 -1.37 -1.38 -1.36 -1.36 -1.52 | 2.84 1.43 1.44 1.36 1.41 -1.41 -1.42 -1.51 -1.43 |
| least move (ps) | 0.686 | 0.703 | 0.712 |
| transistor_max_error_ps, count and sign errors | 12.555, 0, 0 | 11.790, 0, 0 | 12.993, 0, 0 |

Every decision moved the gain run the way it asked by 1.21 ps or more. After the step the difference falls by 1.3 to 1.5 ps a cycle at every corner, while the zero-gain run's error holds at its level after the step (the DTC's rounding and the ratio pattern move it by up to 3.4 ps from compare to compare), and the gear-2 run's error comes back from 12.56 to 7.30 ps at tt, 11.79 to 6.89 ps at slow and 12.99 to 8.29 ps at fast.

Runs: loop bench start and pair decks at tt and slow with the preset's fraction, and with a whole code moved from the start run and the word trimmed (scratch, schematic), the loop bench at tt, slow and fast with the word set at the preset code from three cycles and the pair read 0.6 ns after each edge (r1_tt, r3_slow, r3_fast, schematic) and their raw files read again, and the loop bench at tt, slow and fast of commit e547b64 (r4_tt, r4_slow, r4_fast, schematic).
