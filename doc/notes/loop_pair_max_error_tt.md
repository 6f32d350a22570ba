# Transistor pair over its largest error at tt

With the DTC's switched-capacitor reference, the fine DAC's unit cells and the settled DTC start, the gear-2 run of the tt pair reached 15.04 ps at the second compare after the +10 ps step, over the 14 ps of lock_transistor_max_error. Every count, decision and correction was right (count, sign and correction errors 0, nine judged compares, least move 0.711 ps), and the preset was 0.026 codes off.

| Compare | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| gear-2 run (ps) | -6.02 | -1.00 | -1.08 | 0.15 | 0.76 | 12.08 | 15.04 | 12.34 | 11.91 | 9.85 | 8.08 |
| zero-gain run (ps) | -6.02 | -1.01 | -4.04 | -4.53 | -5.35 | 4.49 | 6.13 | 4.57 | 5.54 | 5.46 | 5.13 |
| difference (ps) | 0.00 | 0.01 | 2.96 | 4.68 | 6.11 | 7.59 | 8.91 | 7.77 | 6.36 | 4.39 | 2.95 |

The difference, which is the loop's own correction, peaked at 8.91 ps against 8.77 ps in the run of commit e547b64 (fine code 190 of band 23, where 12.99 ps was the largest error). The rest is the zero-gain run's own error, 6.13 ps at that compare against 4.22 ps before. Its errors follow the DTC's delay at each code and the divider's ratio pattern at the pair's word (18.267151, against 18.289368 before): at the second compare the DTC's delay at code 65 fell 3.2 ps short of the line fitted between codes 0 and 255, and after the step the errors ran 4.49 to 6.13 ps, about 1 ps above the -6 ps start plus the step. The fit now chooses band 21 at fine code 55, where a code moved the ring's phase by 1.49 to 1.63 ps an interval, against 1.41 to 1.44 ps at code 190.

The same pair made at band 23 and fine code 187, where the DCO fit of the previous revision placed 4.5625 GHz, with the same DTC start, gain and bench functions, stayed within the row:

| Compare | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| gear-2 run (ps) | -6.03 | -3.33 | -2.52 | -1.99 | -1.94 | 10.26 | 11.46 | 10.04 | 9.23 | 7.46 | 6.02 |
| zero-gain run (ps) | -6.03 | -3.27 | -4.89 | -6.01 | -7.39 | 3.86 | 3.71 | 3.45 | 3.92 | 3.36 | 3.41 |

Its largest error was 11.46 ps at word 18.283142, the difference peaked at 7.75 ps and the zero-gain run stayed at 3.36 to 3.92 ps after the step. The start, zero-gain and gear-2 runs took 201.4, 320.7 and 308.2 CPU-s. The second compare again stood about 2.8 ps above the first in both runs, so the DTC's delay at that compare's code is off its line at either word.

The band that the DCO fit now chooses first (the one whose predicted code lies nearest the middle of a span clear of the major carry) saves two DCO runs of about 22 CPU-s each, and at tt it moved the pair from code 187 of band 23 to code 55 of band 21, where the DTC's own nonlinearity at the pair's codes is larger. Going back to the old band choice would only move the case to codes where the row passes, so the bench keeps the new choice and the figure stays open in signoff/pending. The cause to repair is the pair's DTC law: its codes come from a line fitted between codes 0 and 255 with the calibration off, so the DTC's INL at the codes in use adds straight to the error. Not repaired yet.

Runs: loop bench at tt (d_tt, schematic), against r4_tt of commit e547b64, and the pair alone at band 23 and code 187 at tt (scratch, schematic).
