# Truncation tolerance and step caps for the fast loop runs

At fast the settling run now starts at the 7 ps cap under `chgtol=1e-16` with the truncation tolerance raised to 2, and the transistor start run and the transistor run start at the 1.75 ps cap under the plain set. The settling run falls back to the 5 ps set of the previous revision and then to the 3 ps sets. The transistor runs fall back to 1.5 ps and then to the 3 ps sets. Other corners and the doubled wires keep their sets.

ngspice lowers trtol to 1 in any deck with XSPICE devices ("Reducing trtol to 1 for xspice 'A' devices" in every loop log), and an `.options trtol` line cannot raise it. The control variable `xtrtol`, set before `run`, can ("Override trtol to 2 for xspice 'A' devices"). The bench writes `set xtrtol=2` into the control block of a transistor deck only under the first fast settling set.

## Where the time goes

ngspice's statistics (`rusage all` after the run) show that about 88 % of the analysis time of both decks is spent loading the matrix, that is, in the device models, and about 6 % in factoring it. The cost therefore follows the number of Newton iterations. The fast transistor deck takes 3.4 iterations an accepted point and its step sits at the cap on nearly every point (2781 points in 4 ns at 1.5 ps). The fast settling deck took 3.1 iterations an accepted point and rejected 17 % of its points, and half of its points lay at the 5 ps cap.

Figures are for scratch copies of the decks of s4_loop_fast_1b (schematic) with only the options, cap and stop changed. CPU times varied by up to 20 % with the load of the machine, so the iteration counts are the firmer figure.

| Fast settling deck, `chgtol=1e-16`, first 100 ns | Iterations | Accepted | Rejected | CPU |
| --- | --- | --- | --- | --- |
| 5 ps cap, trtol 1 (previous first set) | 87118 | 27984 | 5750 | 75 s |
| 7 ps cap, trtol 1 | 76620 | 22631 | 5565 | 63 s |
| 5 ps cap, trtol 2 | 70281 | 24266 | 3275 | 63 s |
| 7 ps cap, trtol 2 | 59662 | 18915 | 3237 | 47 s |
| 5 ps cap, trtol 3 | step too small at 9.31 ns | | | |
| 5 ps cap, trtol 7 | step too small at 1.09 ns | | | |

Over those 21 compares the detector errors at 7 ps and trtol 2 were within 0.26 ps of those at 5 ps and trtol 1 (0.20 ps on average), with the same decisions. The whole settling deck (817 ns) at 7 ps and trtol 2 ran through in 411 CPU-s against 569 s for the bench's own run at 5 ps.

| Fast settling run, 200 compares | lock error | largest error (64 cycles) | count errors | mean fine code |
| --- | --- | --- | --- | --- |
| 5 ps cap, trtol 1 (s4_loop_fast_1b) | -1.202 ps | 2.882 ps | 0 | 144.578 |
| 7 ps cap, trtol 2 (scratch) | -1.257 ps | 2.915 ps | 0 | 144.594 |

| Fast transistor deck, first 4 ns | Iterations | Accepted | Rejected | CPU |
| --- | --- | --- | --- | --- |
| 1.5 ps cap (previous first set) | 9427 | 2781 | 97 | 28 s |
| 1.75 ps cap | 8640 | 2433 | 129 | 23 s |
| 1.5 ps cap, `reltol=2e-3` | 8854 | 2732 | 40 | 33 s |
| 1.5 ps cap, `method=gear` | 10690 | 2930 | 244 | 37 s |
| 1.75 ps cap, trtol 2 | 8130 | 2364 | 44 | 27 s |

Gear took more iterations and rejected more points than the trapezoidal rule, and the looser relative tolerance saved 6 % of the iterations at a weaker solution, so neither was kept. The 1.75 ps cap saved 8 % of the iterations over those 4 ns. The whole transistor deck (60.5 ns) ran through at 1.75 ps (127128 iterations) and at 1.75 ps with trtol 2 (122448), and the whole start deck (30.5 ns) at 1.75 ps. The ring ran 0.018 % slower in the start deck at 1.75 ps than at 1.5 ps (4.5635 GHz against 4.5643 GHz held at code 144), which the start run measures for the transistor run under the same cap. The transistor runs keep trtol 1, because the raised tolerance saved only 4 % of the iterations of the whole deck and was not tried on the start deck.

The 2 ps cap stopped the transistor run in earlier revisions (see Solver sets for the loop bench at fast with the kit driver), and a fallback of the transistor run alone leaves it off the frequency that its start run measured (see Transistor start runs at a different step cap from the transistor run). That hazard is the same at 1.75 ps as it was at 1.5 ps.

The fast loop bench with these sets (s5_loop_fast, schematic) took 1320 CPU-s at a load average of 2 to 3, against 1535 s for s4_loop_fast_1b at the same load. The settling run took 401 s, the start run 206 s and the transistor run 454 s, none of them with a fallback. The lock error was -1.269 ps, the largest settled error 2.998 ps and the transistor run's largest error 9.220 ps over its 11 compares, with no count or sign error. The transistor run started from a preset of 143 and 26/64, against 142 and 57/64 at 1.5 ps.

Runs: s4_loop_fast_1b and s5_loop_fast, the loop bench by `signoff sim` at fast (schematic), and scratch copies of the settling, start and transistor decks of s4_loop_fast_1b with only the options, cap, stop and control variable changed (schematic).
