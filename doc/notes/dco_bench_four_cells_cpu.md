# DCO bench CPU with four unit cells

With eight unit cells in the fine DAC the dco bench took about 38 CPU-minutes over tt, slow and fast at wire scales 1 and 2 (349.7, 511.5 and 410.9 s at wire scale 1, 287.6, 402.0 and 318.1 s at wire scale 2), against its line of 30 in the plan's CI budget. Each lever below was first timed on one deck at tt, as a pair of runs started together so that both saw the same load on the machine, and then kept or dropped.

| Lever | Deck at tt (schematic) | CPU-s, before and after | Time points | Effect on the figures | Kept |
|---|---|---|---|---|---|
| four unit cells in place of eight (152 devices in the DAC against 200) | fast half of the band table at code 255 | 73.8, 64.9 | 13033, 13037 | the DAC carries two LSB less at each binary code, so each band reads about 0.07% lower and each target's code is two higher | yes |
| no lead of half a period before each band's window | fast and slow halves at code 255 | 56.2, 51.9 and 59.8, 50.4 | 13040, 11668 and 12998, 11191 | bands moved by 6e-5 (median) and at most 0.1% (band 42), f_high 9.6082 against 9.6085 GHz, the least share 42.083 against 42.059% | yes, in the band table only |
| each run started from the start-up run's last state (an .ic on all 965 nodes, the supply at vdd from the start) after 2 ns in place of 6 | one code run, band 28 at code 113 | 17.1, 10.2 | 4206, 2305 | the OSDI devices did not hold the initial state: i_unit stood at 1.19 V at the first point against 0.50 V, and the ring read 3.8165 GHz against 3.9890 GHz, 4.3% slow | no |
| the first codes of the three targets in one transient and the moved codes in a second, in place of one run a code | codes at slow | 208 s and stopped, against about 20 s a single code run | 3584 points to 0.74 ns | the seven fine bits that step went through BUFx2 cells, and the run crawled at steps of 0.7 to 6 fs from 0.74 ns into its start from zero supply | no |

A shorter start from zero supply was not tried. At tt the ring's period at band 63 was still 6.8e-3 off its final value 4.6 ns into the start, 1.3e-3 at 5.4 ns and 2e-4 at 6.2 ns, so the six nanoseconds are needed.

A band's period is the last whole one in its window of 1.8 periods, and the window begins once its bits have settled, so most of a period already lies between the settling and the period that is measured. The band table therefore runs with no lead (`TABLE_LEAD` in the bench), while the start-up and code runs and the other benches' tuning decks keep the lead of half a period. Against the bench run before both changes (eight cells, the lead, same machine), the band table of the tt run at wire scale 1 moved by -8.4e-4 at code 0 and -6.0e-4 at code 255 (median), the two LSB of the cells, and by at most -3.2e-3 at band 40, code 0, the band that follows bit 4's opening through its BUFx2 and that earlier runs showed 0.26% apart (note: Tuning decks within the CI budget).

The bench with both kept levers, each setting run alone with `-j 1` (two ngspice processes at most) on the shared eight-core machine with a load of about 4 to 7 from other work:

| Run (schematic) | ngspice CPU | Against eight cells | f_low | f_high | overlap | fine_share |
|---|---|---|---|---|---|---|
| tt, wire scale 1 | 324.1 s | 349.7 s | 2.1962 GHz | 9.6103 GHz | 72.08% | 42.07% |
| tt, wire scale 2 | 305.7 s | 287.6 s | 2.1959 GHz | 9.5340 GHz | 72.03% | 42.05% |
| slow, wire scale 1 | 429.7 s | 511.5 s | 1.3040 GHz | 6.4358 GHz | 52.81% | 41.61% |
| slow, wire scale 2 | 297.2 s | 402.0 s | 1.3038 GHz | 6.3743 GHz | 51.62% | 41.63% |
| fast, wire scale 1 | 341.1 s | 410.9 s | 3.8295 GHz | 14.254 GHz | 84.36% | 42.46% |
| fast, wire scale 2 | 252.5 s | 318.1 s | 3.8291 GHz | 14.160 GHz | 83.44% | 42.46% |
| all six | 1950.3 s (32.5 min) | 2279.8 s (38.0 min) | | | | |

A second tt run of the same revision, with the same figures, took 359.6 and 237.1 s, which puts the six at 1917.2 s (32.0 min). The six runs took 14 to 16% less than with eight cells, and are still 2.5 minutes over the line of 30 in this run. The paired decks above, which saw equal load, put the kept levers at 19% (fast half) to 26% (slow half) of a band-table half and 12% of every other deck that holds the DAC, about 1840 s over the figures with eight cells, so the bench stays near its line rather than inside it. Per-point CPU moved from 4.1 to 6.2 ms between decks of the same corner in these runs as the machine's load changed, which alone is as large as the excess. The codes of 4.0, 4.5 and 5.0 GHz took 4 to 6 single-code runs a corner (86 s of analysis at tt), about a quarter of each run at wire scale 1, and each spends 6 of its 8.5 ns settling the bias from zero supply.

Runs: the pairs above by hand from the run decks of a bench run of the parent revision at tt (scratch, schematic), and the dco bench at tt, slow and fast at wire scales 1 and 2 on this revision (schematic).

The bench later ran its codes and each half of its band table as chained transients (note: DCO bench with chained tuning runs).
