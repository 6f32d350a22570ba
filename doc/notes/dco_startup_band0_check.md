# Band 0 of the chained table against the start-up run

The dco bench checks that band 0 at code 255 in the band table lies within 1% of the same setting in the start-up run. With the chained table, the fast corner at wire scale 1 failed that check in run new_fast: the table read 14.281 GHz and the start-up run 14.138 GHz, 1.01% apart. In the bench before the change the two stood 0.77% apart at fast (0.66% at wire scale 2, run base_fast), mostly because the start-up run takes a 2 ps step and the fast half 1.4 ps, and band 0 reads about 0.55% low at 2 ps against 1.4 ps (note: Time steps of the band table).

The chained table drives all eight fine bits through the kit driver, since they step from code 255 to code 0, where the separate code-255 runs held them high through the TIEHI cell. Band 0 is read first, 7 ns after the supply ramp, and the fine bits behind the tie cell slow it in that time: the start-up deck of run chain_fast with its fine bits on the kit driver read band 0 at 14.178 GHz against 14.146 GHz through the tie cell (+0.22%), while band 63 read 4.1967 GHz both ways. That is one part of the slow state of the note Fast bands of the band table read before the ring has settled. The start-up run of new_fast also read band 63 in its first window (a lever since dropped, see the note DCO bench with chained tuning runs), which put its band 0 window earlier and lower by a further 0.06%.

The start-up run now drives its fine bits through the kit driver as the chained table does (`fine_kit` in `tuning.deck` drives every fine bit, held or stepping), and keeps its second band-63 window. The check itself is unchanged.

| Run (schematic) | Start-up band 0 | Table band 0 | Apart |
|---|---|---|---|
| fast, wire scale 1, base_fast (before the change) | 14.146 GHz | 14.255 GHz | 0.77% |
| fast, wire scale 2, base_fast | 14.068 GHz | 14.161 GHz | 0.66% |
| fast, wire scale 1, new_fast (failed) | 14.138 GHz | 14.281 GHz | 1.01% |
| fast, wire scale 1, final_fast | 14.178 GHz | 14.283 GHz | 0.74% |
| fast, wire scale 2, final_fast | 14.049 GHz | 14.187 GHz | 0.99% |
| tt, wire scale 1, final_tt | 9.616 GHz | 9.637 GHz | 0.22% |
| tt, wire scale 2, final_tt | 9.545 GHz | 9.560 GHz | 0.16% |
| slow, wire scale 1 and 2, final_slow | 6.450, 6.391 GHz | 6.449, 6.388 GHz | -0.01%, -0.05% |

At fast, wire scale 2, the check passes by 0.015%. Band 0's reading there moves with the ring's phase when its switches open, by up to about 0.2% (note: Tuning decks within the CI budget), so a deck change that moves the start-up's band 0 window can fail it again. The step difference, which is most of the gap, would go if the start-up run took the fast half's step, which is known only after it. That was not done.

Runs: dco bench base_fast (parent revision), new_fast, chain_fast, final_tt, final_slow and final_fast (schematic), and the start-up deck of chain_fast by hand with its fine bits on the kit driver (scratch, fast, schematic).
