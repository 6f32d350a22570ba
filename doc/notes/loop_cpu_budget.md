# Loop bench CPU against its budget

The loop bench is held to 75 CPU-minutes over tt, slow and fast at wire scale 1 and tt at wire scale 2, and to 30 CPU-minutes at any one corner by the plan's CI budget. Because identical runs differ by 5 to 10% and more with the load of the machine, the bench is kept well under both, at about 1500 s a corner or less. Every ngspice run of the bench now prints its own CPU time (children's user and system time around the run), and a run that stops with a step failure prints the time it spent before the retry.

| Run (schematic) | tt, wire scale 1 | slow, wire scale 1 | fast, wire scale 1 | tt, wire scale 2 |
| --- | --- | --- | --- | --- |
| kit driver and DTC table | 15 s | 26 s | 22 s | 15 s |
| detector balance | 115 s | 118 s | 128 s | |
| DCO fit | 106 s (6 runs) | 71 s (4 runs) | 100 s (4 runs) | 94 s (6 runs) |
| settling start and settling run | 571 s | 647 s | 410 s | 554 s |
| transistor start runs | 130 s (1) | 141 s (1) | 206 s (1) | |
| transistor run | 254 s | 293 s | 454 s | |
| bench total | 1191 s | 1295 s | 1320 s | 663 s |
| lock_error_ps | -1.704 | -2.225 | -1.269 | -0.849 |
| max_error_ps | 3.448 | 3.839 | 2.998 | 2.545 |
| transistor_max_error_ps | 7.378 | 11.876 | 9.220 | |
| count and sign errors | 0, 0 | 0, 0 | 0, 0 | |
| detector_balance_ps | 0.394 | 0.143 | 0.522 | |

The fast column is s5_loop_fast, with the fast settling run at the 7 ps cap and a truncation tolerance of 2, and the fast start and transistor runs at the 1.75 ps cap (see Truncation tolerance and step caps for the fast loop runs). The settling run fell from 569 to 401 CPU-s against s4_loop_fast_1b, and the start and transistor runs from 711 to 659 s. The machine carried a load average of 2 to 3 during s5_loop_fast, as during s4_loop_fast_1b. The other columns are the runs named below.

The four runs take 4469 CPU-s (74.5 minutes) with s5_loop_fast, and took 4889 s with s4_loop_fast_1, against 5510 s in the clean-clone run of the previous revision (1396, 1434, 1972 and 708 s). Three changes made the difference to s4_loop_fast_1. The detector balance drives its code bits through the kit driver in place of BUFx2 cells (see Detector balance with its code bits on the kit driver), about 30 % of the balance at each corner. The fast settling run and its start run begin at the 5 ps cap under `chgtol=1e-16` (see A looser charge tolerance for the fast settling run), 650 s against 812 s in the previous revision's fast run. Slow makes one transistor start run, because the reference move of the transistor run now takes the release with it where a ring edge would meet the release (see One transistor start run moved to the preset code), which saved a start run of about 165 s. At tt the start and transistor decks are those of the previous revision, and the figures are unchanged. At slow the transistor run's first compare was -5.39 ps against the -6 ps aimed at, and its largest error 11.876 ps against 11.262 ps.

The machine carried a load average of 4 to 6 on its 8 cores from other runs during these runs, and the same decks cost much less alone. The fast start deck took 268 s here and about 160 s alone in the previous revision. The fast bench run again at a load average of 2 to 3 (s4_loop_fast_1b) took 1535 s with the same figures: 23 s for the kit driver and DTC table, 124 s for the balance, 97 s for the DCO fit, 581 s for the settling start and run, 213 s for the start run and 497 s for the transistor run. Those two runs were 35 to 240 s over 1500 s, with the load of the machine, and s5_loop_fast took 1320 s at a load average of 2 to 3.

Levers that were measured and not kept are recorded with their runs: larger caps and looser charge tolerances for the settling runs at tt (A looser charge tolerance for the fast settling run), cheaper option sets for the balance (Detector balance with its code bits on the kit driver), fewer fine lags in the balance (Detector balance with fewer fine lags) and the 2 ps cap for the fast transistor run (Solver sets for the loop bench at fast with the kit driver). The DCO fit's band search costs two extra runs at tt at both wire scales, where the first band's code lies within 16 codes of the major carry. The period interpolated between bands 16 and 40, with a fine step of 0.035 % a code, put that code 6 to 30 codes off at the four runs, which is too far to choose the band before its own fit.

Runs: s4_loop_tt_1, s4_loop_slow_1, s4_loop_fast_1, s4_loop_tt_2, s4_loop_fast_1b and s5_loop_fast, the loop bench by `signoff sim` at each corner and wire scale (schematic).

## With the divider fit

The clean-clone .ci/run of commit bee7c1f ran the fit of the stand-in divider (note: Stand-in divider read point against the transistor divider) and the slow settling run's own solver sets (note: Slow settling run stopping under the first solver set):

| Run (schematic) | tt, wire scale 1 | slow, wire scale 1 | fast, wire scale 1 | tt, wire scale 2 |
| --- | --- | --- | --- | --- |
| kit driver and DTC table | 19 s | 18 s | 24 s | 19 s |
| detector balance | 135 s | 112 s | 136 s | |
| DCO fit | 120 s (6 runs) | 62 s (4 runs) | 101 s (4 runs) | 117 s (6 runs) |
| divider fit (release and read runs) | 88 s | 81 s | 124 s | 90 s |
| settling start and settling run | 590 s | 622 s | 439 s | 537 s |
| transistor start runs | 141 s (1) | 130 s (1) | 206 s (1) | |
| transistor run | 265 s | 229 s | 360 s | |
| bench total | 1358 s | 1253 s | 1389 s | 764 s |

The four runs took 4764 CPU-s (79.4 minutes), against 4310 s (71.8 minutes) in the clean-clone run of 009cef2; the divider fit is 383 s of the difference. The loop is over its line of 75 minutes by 4.4 minutes. In the clean-clone run of a7f99b6, with the same decks, the four runs took 5617 s (1563, 1475, 1672 and 907 s) on a more loaded machine.

## With the transistor pair

The ten transistor cycles became a pair of runs, a gear-2 run and a zero-gain run of the same deck (note: Transistor run paired with a zero-gain run), and the zero-gain run is repeated once at a retrimmed word where it finds the ring more than a tenth of a code off. To make room, the settling run's gears were cut from 64 to 40 cycles, 48 fewer cycles of the 200 it ran, since only its last 64 compares are read (note: Settling runs with 40-cycle gears), and the start run and the pair, whose blocks are all transistors, run under KLU, which took 13.5% off a zero-gain run at tt with the ring's edges within 0.04 ps. The fast settling run starts under the 5 ps set, where it ran through after stopping under the 7 ps set.

| Run (schematic) | tt, wire scale 1 | slow, wire scale 1 | fast, wire scale 1 | tt, wire scale 2 |
| --- | --- | --- | --- | --- |
| kit driver and DTC table | 19 s | 18 s | 24 s | 20 s |
| detector balance | 158 s | 109 s | 137 s | |
| DCO fit | 112 s (6 runs) | 71 s (4 runs) | 105 s (4 runs) | 125 s (6 runs) |
| divider fit (release and read runs) | 103 s | 111 s | 121 s | 105 s |
| settling start and settling run | 582 s | 540 s | 501 s | 593 s |
| transistor start run | 200 s | 183 s | 234 s | |
| zero-gain run | 349 s | 238 s | 412 s | |
| gear-2 run | 313 s | 241 s | 435 s | |
| bench total | 1835 s | 1510 s | 1970 s | 843 s |

Runs: r4_tt (tt at both wire scales) and r4_slow and r4_fast (wire scale 1), the loop bench by `signoff sim` at commit e547b64. The machine carried a load average of 4 to 8 from other runs throughout, and the same decks cost 12 to 21% more here than in the earlier runs of this revision: the tt settling run took 560.6 CPU-s against 492.2 s in r1_tt and the wire scale 2 bench 843 s against 699 s, with the same figures. The four runs took 6157 CPU-s (102.6 minutes), over the 80 minutes that the bench is held to. Against the clean-clone run of bee7c1f (4764 s on a loaded machine), the pair adds a zero-gain run at each corner of wire scale 1 (238 to 412 s), and a start run measures four cycles after its first compare in place of three, while the shorter gears take about 100 to 130 s off each settling run.

Earlier runs of this revision, with the pair read 0.6 ns after each reference edge (the same decks but for the start run's window and the fast settling run's first set): r1_tt took 1682.8 CPU-s at tt and 698.7 s at wire scale 2. r3_slow took 1881.5 s, of which 278.0 s went to a zero-gain run repeated at a retrimmed word, and r3_fast 3125.9 s, of which 373.6 s went to a settling run that stopped at 559 ns under the 7 ps set and 562.1 s to a repeated zero-gain run.

## With the unit cells and the DTC's settled start

Every loop deck now holds the fine DAC's four unit cells, and every deck with the transistor DTC starts its switched-capacitor reference at the settled state found by settle runs of the DTC table's deck (or, for the detector balance, of its own deck), each run checked over its first cycles. The levers taken against the cost of those are these:

| Lever | CPU at tt | Effect on the figures |
| --- | --- | --- |
| settling run from gear 2 for 64 cycles (note: Settling run from gear 2) | 16 of 152 cycles, about 60 s of each settling run (estimated from its rate) | lock_error_ps -0.559, -1.357 and 0.224 ps at tt, slow and tt at wire scale 2 (against -0.365, -1.223 and 0.156), max_error_ps 3.681, 3.078 and 2.191 ps (against 1.86, 3.13 and 2.16) |
| one preset cycle before the release in place of two | 4 ns off the settling, start and pair runs, about 80 s at tt (estimated) | none seen |
| start run and pair stopped 1.2 and 2.5 ns after their last read edge (1.5 and 3.5 ns before) | about 15 s (estimated) | none |
| first band fitted from the nominal fine step | two DCO runs, about 45 s at tt at both wire scales | moved the tt pair to code 55 of band 21, where lock_transistor_max_error came to 15.04 ps (note: Transistor pair over its largest error at tt) |
| slow settling run under the fourth set first (note: Settling runs at tt and slow stopping with the DTC reference and the unit cells) | 1369 s of failed attempts at slow | none, the same deck |

| Run (schematic) | tt, wire scale 1 | slow, wire scale 1 | tt, wire scale 2 |
| --- | --- | --- | --- |
| kit driver, DTC settle runs and DTC table | 63 s (44 s settling) | 58 s (40 s) | 67 s (48 s) |
| detector balance with its settle runs | 189 s (47 s settling) | 220 s (76 s) | |
| DCO fit | 98 s (4 runs) | 71 s (4 runs) | 103 s (4 runs) |
| divider fit | 114 s | 99 s | 102 s |
| settling start and settling run | 606 s | 783 s, and 1369 s in four failed attempts | 563 s |
| transistor start run | 220 s | 196 s | |
| zero-gain run | 374 s | 288 s | |
| gear-2 run | 424 s | 269 s | |
| bench total | 2087 s | 3354 s (1984 s without the failed attempts) | 835 s |

Runs: d_tt (tt), c_slow (slow) and c_tt (tt at wire scale 2), the loop bench by `signoff sim`, two at a time on a machine at a load average of about 4 from other runs. The fast run stopped at its settling start (note: Fast settling start drifting off the DTC's settled state) after 590.6 CPU-s and was run again as e_fast.

Against the runs of commit e547b64 (1835, 1510 and 843 s), the settle runs add 91 to 116 s at each corner of wire scale 1 and 48 s at wire scale 2, and the tt settling run under `chgtol=1e-15` costs about what the 152-cycle run cost under the first set. The pair's transistor runs at tt cost 1017 s against 862 s: the DTC's reference and the unit cells add to every transistor deck, and at code 55 the gear-2 run took 424 s against 308 s for the same run at code 187 of band 23. With slow's settling run under its new first set, the three settings that ran come to about 4906 s, so the bench is well over the 80 minutes with fast added. Cuts that stay open, none of them measured: one settle run series for the balance started from the DTC table's preset in place of its own 11 to 18 runs, and a cheaper tt settling set than `chgtol=1e-15` once a run goes through under one. The three transistor runs of the pair, about half of each corner, are what the line turns on.
