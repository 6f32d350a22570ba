# Model bench CPU time

The model bench at tt took 1629 CPU-s on the shared machine (run base_tt of 25680b1, the code of 466b3cd, which took 1010 s on an idle machine in the clean-clone run). Of that, 1245 s went to the DCO's transistor runs, 82 s to the DTC, detector and bias runs and 300 s to the 27 cold starts of the model.

| Runs at tt | Count | Seconds (ngspice elapsed) |
|---|---|---|
| probe, bands 0 and 63 | 1 | 48 |
| band table at code 128, two halves | 2 | 242, plus two failed attempts of about 70 each |
| codes 0 and 255 of the three candidate bands, each target | 6 | 210 |
| code search (tuning.find_codes), each target | 9 | 258 |
| 8 codes either side of the lock code, each target | 6 | 172 |
| chord codes 32 and 224, each target | 6 | 176 |
| DTC codes, detector coarse and fine passes, bias from power-up | 4 | 81 |
| 27 cold starts of the model, 3.3 us each at a 20 ps step | 27 | 300 (bench's own count) |

A single-code DCO run costs about 28 s, and about 70% of it is the first 6 ns, in which the bias settles from zero supply at band 63. The fast half of the band table stopped under the default option set twice (at its own step and at 2 ps) before it ran with gear integration, so each tt run pays about 140 s for it.

The code search is now made from the runs that the bench needs anyway. The fine code is read off the straight line between the chord's two single-code runs, run once, and moved once by the chord's slope when it is more than a step off. Each target then takes eight DCO runs instead of nine or ten, and at tt it gave the dco bench's codes at 4.0 and 4.5 GHz and 89 in place of 90 at 5.0 GHz. A 40 ps maximum step took the cold starts from 300 s to 202 s, but it moved the count phase far enough to change the fine preset of the three starts at N.f = 16.0 and count phase 2/3, so the deck stays at 20 ps (see the model document's deck section).

Merging the runs of one fine code over the three targets' bands into one transient would have saved far more, but it does not measure the same thing. In such a run each band is read after a step from the band before, and the chord's codes read that way gave chords 8% higher at 4.0 GHz, 2% at 4.5 GHz and 3% lower at 5.0 GHz than the single-code runs, which moved model.bandwidth_mhz from 6.999 to 7.130 MHz (run new_tt, model with schematic parameters). A cubic through codes 0, 32, 224 and 255 from those runs placed the 4.5 GHz code at 128 against 142. The ring's period was still moving within the measurement window after each band step in both kinds of run, so the reading depends on the step that preceded it, and a merged run would need a longer hold per band and a check against single-code runs.

Runs: model bench at tt as base_tt (25680b1), new_tt (merged runs, not kept), final_tt (40 ps model step) and last_tt, each an earlier working state of this revision that was not kept as a commit, with signoff sim (transistor runs schematic, loop figures model).

## Kit driver on band bits 0 to 3

The model bench now drives band bits 0 to 3 of its tuning decks through the kit driver, which it measures once at its corner, as the dco bench does (see the note on the tuning decks within the CI budget). At fast every tuning deck tries the 1 ps step first, since each stopped under all three option sets at 2 ps within 2 ns of the supply coming up. START_SETTLE stays at 6 ns: from zero supply the fine DAC's reference line settles with a time constant of 0.6 ns at tt and 1 ns at slow, and with 3 ns band 63 read 1% slow at tt.

| Run (schematic, machine shared with other benches) | DCO runs | all transistor runs | whole bench |
|---|---|---|---|
| t_model_tt | 521 s | 630 s | 1029 s |
| t_model_slow | 634 s | 741 s | 1096 s |
| t_model_fast | 648 s | 750 s | 1118 s |

The figures stay close to those before. At tt the lock codes are those of the dco bench at 4.0 and 4.5 GHz and 91 at 5.0 GHz, model.bandwidth_mhz is 6.955 MHz (6.999 before), and model.cold_lock_ns is 1729.3 ns. At slow the bandwidth over the cases spans 3.261 to 6.947 MHz, so the case farthest past a limit is now the widest one (6.947 MHz against 2.726 before, the narrowest). At fast it spans 3.286 to 7.020 MHz (3.34 to 7.12 before) and model.cold_lock_ns is 1721.4 ns. The row stays missed and pending, as before. The three runs took 3243 CPU-s together.
