# DCO bench with chained tuning runs

Every tuning run of the dco bench starts from zero supply and settles the bias for 6 ns at band 63 before its first window, and in the bench before this change that start was paid eleven or twelve times a corner at wire scale 1: once in the start-up run, once in each of the four band-table halves and once in each of the four to six code runs. Two levers take out starts that no figure reads, and a third was tried. Each was timed as a pair of runs started together at tt, wire scale 1, the decks of the bench's run before the change (base_tt) on one ngspice and those of the first revision with the chains (new_tt) on the other, on a machine loaded with about four other ngspice processes. The table and code decks of new_tt differ from the final ones only in the fine bits that hold their level, which were on the tie cells there and are on the kit driver now.

| Lever | Decks (tt, wire scale 1, schematic) | CPU-s before, after | Simulated time before, after | Kept |
|---|---|---|---|---|
| the first codes of 4.0, 4.5 and 5.0 GHz in one transient and the moved codes in a second, in place of one run a code | 5 code runs, 2 chains | 78.9, 53.9 | 42.5, 26.4 ns | yes |
| each half of the band table runs code 255 and then code 0 in one transient | fast half (bands 0 to 31) | 122.6, 113.0 | 49.3, 43.5 ns | yes |
| the same | slow half (bands 32 to 63) | 92.9, 86.1 | 68.4, 62.9 ns | yes |
| the start-up run reads band 63 in its start window, not in a second window after it | startup | 27.8, 26.3 | 12.6, 10.3 ns | no |

The kept levers took 41.4 CPU-s (14%) off their three pairs, 294.4 against 253.0 s. The start-up lever saved 1.5 s, since nearly all of that run's cost lies in the start from zero supply, and it moved band 0's window earlier in the start-up run, which helped fail the bench's band-0 check at fast (note: Band 0 of the chained table against the start-up run). It was dropped.

## Fine steps inside a transient

A fine step inside a transient had crawled before, when the seven stepping fine bits went through BUFx2 cells, which were still at their initial level when the supply ramped. The dco bench's decks now drive every fine bit, held or stepping, through the kit driver (`fine_kit` in `mayvane.tuning`), as band bits 0 to 3 already were, and every run went through at each corner and wire scale without a second attempt. The held fine bits are driven too, because behind the tie cell they slowed the fastest bands in the first ns after the start (note: Band 0 of the chained table against the start-up run). The power and model benches' tuning decks keep their tie cells and BUFx2 on the fine bits.

In each half of the table, code 0 follows code 255 after one fine step of `tuning.FINE_SETTLE`, with its bands in reverse Gray order, so the first band at code 0 is the last one at code 255. Its windows are timed from the start-up run's linear estimate with a spread of 0.15 for code 0, where the separate code-0 runs took the code-255 periods just measured with 0.13. The measured spread is 0.092 to 0.100 at every corner, so every code-0 window is longer than before.

The code chains predict each target's first code with `tuning.BEND`, where the single runs used the mean of the bends already measured for the earlier targets. The moved codes and the tolerance are those of `tuning.find_codes`: a code more than the band's mean step off the target is moved once by that step, the run nearer the target is kept, and one still more than a step off fails the bench. Targets whose bands lie in different halves run in separate chains at their own steps.

## Effect on the figures

The figures of run final_tt against base_tt (tt, both wire scales, schematic):

| Figure | Limit | base_tt | final_tt | Change |
|---|---|---|---|---|
| f_low | at most 4.0 GHz | 2.1962 GHz | 2.1962 GHz | 0 |
| f_high | at least 5.0 GHz | 9.6114 GHz | 9.6367 GHz | +0.26% |
| band_overlap | at least 25% | 72.00% | 71.91% | -0.09 points |
| fine_share | at least 36% | 42.08% | 41.87% | -0.21 points |
| fine_dac_carry | within 0.1 LSB | -0.0053 LSB | -0.0053 LSB | 0 |
| fine_dac_unary_step | 0.98 to 1.02 LSB | 1.0000 LSB | 1.0000 LSB | 0 |
| f_low_wire2 | at most 4.0 GHz | 2.1958 GHz | 2.1959 GHz | +0.005% |
| f_high_wire2 | at least 5.0 GHz | 9.5337 GHz | 9.5599 GHz | +0.27% |
| band_overlap_wire2 | at least 25% | 72.06% | 72.56% | +0.50 points |
| fine_share_wire2 | at least 36% | 42.04% | 41.91% | -0.13 points |
| band and fine code of 4.0 GHz | | 28, 115 | 28, 111 | 4 codes |
| band and fine code of 5.0 GHz | | 18, 89 | 18, 94 | 5 codes |
| fine step at 4.0 and 5.0 GHz | | 0.0360, 0.0365% | 0.0360, 0.0364% | |
| DCO power at 5.0 GHz | | 5.726 mW | 5.731 mW | +0.09% |

Across the table the median band moved by -5e-5 at code 0 and 1e-5 at code 255 (wire scale 1). The largest changes are at band 0, which reads 0.26% faster at code 255 and 0.66% slower at code 0, and band 1 (0.16% and 0.40%). At code 255 band 0 is still the first band after the start, and the fine bits on the kit driver let it run faster there than behind the tie cell. At code 0 band 0 is now the last band of its half, read 38 ns into the run, and its 8.744 GHz agrees with the 8.745 GHz of the held run in the note Fast bands of the band table read before the ring has settled, where the separate code-0 run read it 7 ns into the run.

The codes moved by 4 and 5, about 0.15% in frequency, in opposite directions. A code's reading after a band step depends on the ring's phase when the switches open by up to about 0.2% (note: Tuning decks within the CI budget, section Band readings after a switch opens), and in the chain the 5.0 GHz band was still drifting by about 1e-4 every 0.2 ns through its window after the step from band 23, as a single run's band is after its step from band 63. Each code is still within one mean step of its target (4.0006, 4.5001 and 5.0007 GHz).

At slow (final_slow against base_slow, schematic) the code-0 readings of the fast bands moved most, because they are now read late in their chain: bands 0 to 12 read 0.06 to 0.78% lower at code 0 and within 0.21% at code 255. Their fine spans widen by that much, so the overlap grew, and the 5.0 GHz target moved from band 5, code 164, to band 4, code 69, as the band nearer mid range.

| Figure | Limit | base_slow | final_slow | Change |
|---|---|---|---|---|
| f_low | at most 4.0 GHz | 1.3040 GHz | 1.3040 GHz | 0 |
| f_high | at least 5.0 GHz | 6.4359 GHz | 6.4493 GHz | +0.21% |
| band_overlap | at least 25% | 52.88% | 54.46% | +1.58 points |
| fine_share | at least 36% | 41.61% | 41.51% | -0.10 points |
| fine_dac_carry | within 0.1 LSB | -0.0026 LSB | -0.0026 LSB | 0 |
| fine_dac_unary_step | 0.98 to 1.02 LSB | 0.9993 LSB | 0.9993 LSB | 0 |
| f_low_wire2 | at most 4.0 GHz | 1.3038 GHz | 1.3038 GHz | 0 |
| f_high_wire2 | at least 5.0 GHz | 6.3743 GHz | 6.3876 GHz | +0.21% |
| band_overlap_wire2 | at least 25% | 51.62% | 54.19% | +2.57 points |
| fine_share_wire2 | at least 36% | 41.63% | 41.50% | -0.13 points |
| band and fine code of 4.0 GHz | | 10, 84 | 10, 81 | 3 codes |
| band and fine code of 5.0 GHz | | 5, 164 | 4, 69 | another band |
| fine step at 4.0 and 5.0 GHz | | 0.0372, 0.0361% | 0.0377, 0.0382% | |
| DCO power at 5.0 GHz | | 3.719 mW | 3.642 mW | -2.1%, at another band and code |

At fast (final_fast against base_fast, schematic) every figure but f_high moved by less than 0.12 points or one code:

| Figure | Limit | base_fast | final_fast | Change |
|---|---|---|---|---|
| f_low | at most 4.0 GHz | 3.8297 GHz | 3.8297 GHz | 0 |
| f_high | at least 5.0 GHz | 14.255 GHz | 14.283 GHz | +0.20% |
| band_overlap | at least 25% | 84.31% | 84.26% | -0.05 points |
| fine_share | at least 36% | 42.45% | 42.33% | -0.12 points |
| fine_dac_carry | within 0.1 LSB | -0.0098 LSB | -0.0098 LSB | 0 |
| fine_dac_unary_step | 0.98 to 1.02 LSB | 1.0001 LSB | 1.0001 LSB | 0 |
| f_low_wire2 | at most 4.0 GHz | 3.8292 GHz | 3.8290 GHz | -0.005% |
| f_high_wire2 | at least 5.0 GHz | 14.161 GHz | 14.187 GHz | +0.18% |
| band_overlap_wire2 | at least 25% | 83.48% | 83.50% | +0.02 points |
| fine_share_wire2 | at least 36% | 42.45% | 42.33% | -0.12 points |
| band and fine code of 4.0 GHz | | 63, 113 | 63, 114 | 1 code |
| band and fine code of 5.0 GHz | | 46, 132 | 46, 132 | 0 |
| fine step at 4.0 and 5.0 GHz | | 0.0360, 0.0359% | 0.0360, 0.0358% | |
| DCO power at 5.0 GHz | | 9.172 mW | 9.172 mW | 0 |

The largest change of any row, band_overlap_wire2 at slow, is 2.57 points of its 26.6-point margin. Every other change is within 0.21% or 1.58 points, and every row stays met at each corner and wire scale.

## CPU

The dco bench on this revision, each setting alone with `-j 1` (two ngspice processes at most), on the shared eight-core machine with about four to six other ngspice processes from other work (schematic, every row met):

| Run | Wire scale 1 | Wire scale 2 |
|---|---|---|
| final_tt | 326.2 s | 286.0 s |
| final_slow | 299.0 s | 298.0 s |
| final_fast | 331.2 s | 238.6 s |
| all six | 1779.0 s (29.65 min) | |

The base runs of the parent revision, made on the same machine within the same two hours, took 577.0, 672.9 and 594.1 s at tt, slow and fast (1844.0 s, 30.7 minutes). The final runs are within the line of 30 CPU-minutes by 0.35 minutes, and short of the 27 that would leave room for a more loaded machine. The load moved a deck by as much as the levers save: the chained fast half at tt, nearly the same deck in each, took 94.1 CPU-s in new_tt, 113.0 s in its pair and 115.4 s in final_tt, and base_tt's whole tt setting (577 s) took less than final_tt's (612 s), started an hour apart. The pairs above, which saw equal load, are the measure of the levers.

## Levers not taken

The table could run as one transient a code, saving a further start, but the slow half would then run at the fast half's step (2.1 against 3 ps at tt) for 43% more points. A shorter settle after the fine steps of the code chains was not taken, because the 5.0 GHz reading above had not settled within the present 1.8 ns.

Runs: dco bench base_tt, base_slow and base_fast (parent revision), new_tt, new_slow and new_fast (first revision with the chains), and final_tt, final_slow and final_fast (this revision), each setting alone with `-j 1`, schematic; the pairs by hand from the run decks of base_tt and new_tt.
