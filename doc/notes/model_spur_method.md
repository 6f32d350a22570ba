# Spur of the noiseless model against its linear prediction

The spur row is computed from predictions of every word, carried by the loop's linear response, and checked by model runs with the calibration on (Phase-domain model, section Fractional spur). Three steps on the way failed.

## Runs above their prediction

At tt the model's output line at 19 + 63/64 and 3.906 MHz read 0.25 ps, where the DTC's own error at that line was 0.141 ps, exactly as predicted from the run's codes, and the linear loop carries it with a gain of 0.66 to 0.98 (scratch rerun of the bench's deck with the DTC's delay saved). Its ratio of 1.77 is out of reach of any linear loop at that offset: over sigma_t of 0.3 to 1.6 ps the closed loop's gain there stays within 0.98 to 1.11. The model has no timing noise, so the bang-bang limit cycle is a tone and it locks to the residue pattern, which adds to some lines. At 19 + 1/64 the same shows at 23.4 MHz, about 0.2 ps against 0.09 ps predicted.

The first rule carried a run's excess over its prediction in decibels, worst line against worst line, to every word. At 19 + 1/64 the run's worst line (-49.5 dBc) against the worst predicted there (-57.7 dBc) raised the worst prediction by 8.2 dB to -33.3 dBc (scratch runs at tt with the tt parameters of the logic bench's case file), although no run came above -42 dBc. The excess is now an amplitude, taken at the line predicted worst, so that a small line far from the worst cannot move the figure by more than it adds.

## A window of one residue period

Words in steps of 1/512 repeat every 512 cycles, and a window of one period put the lowest line (0.49 MHz) in the reach of the loop's slow drift. With a straight line fitted beside the sinusoids that line read 0.38 ps above its prediction, and with a parabola it read -18.5 dBc, the parabola and the lowest sinusoid being nearly the same function over one period (scratch runs at tt). The sweep is now in steps of 1/128, and the window holds at least two periods and 256 cycles. Steps of 1/256 and 1/512 moved the worst prediction at tt by at most 0.2 dB (scratch, with the dtc bench's full sweep as the table).

## DTC run at slow

The DTC run held code 255 for 16 cycles from power-up, and at slow the bench stopped with the last three delays 0.116 ps apart (model bench run slow_1 of commit 08c547d). The reference took a quarter of its error out a cycle there, and the delay still moved 0.049 ps in the sixteenth cycle. The run now holds 24 cycles, and its last three delays agreed within 0.003 ps at tt and 0.010 ps at slow (model bench runs tt_2 and slow_3 of the merge commit 995c5c9).

## Larger excess after the fine-gain change

With the fine gain counted at codes 0 and 255 the run at 19 + 63/64 at tt gave -39.73 dBc at 3.906 MHz against -53.23 dBc predicted, an excess of 0.518 ps where the run of the previous logic (tt_1) gave -51.72 dBc and 0.15 ps. Its track_gain was the same (550 against 551), but over the window G moved 0.27 code and H 0.49 code, against 0.10 and 0.20 in tt_1, so the sign LMS wandered with the limit cycle and modulated the residue. The excess is carried to every word, and the worst word predicted (17 + 111/128, -41.52 dBc) came to -36.10 dBc, still within the row (model bench run tt_2). At slow the largest excess was 0.081 ps and the figure -38.84 dBc (run slow_3). No change was made, and the row's margin at tt is 1.1 dB.

## Rest point with a slipped bank

With the fault dtc_bank_weight planted (bit 6 of the DTC bank at 120 fF), the bench stopped at tt before any model run with "the calibration's rest point at word 16.070312 did not converge" (scratch copy of merge commit 995c5c9). The slipped bit bends the table by 4.6 ps at code 64, H runs to its rail of 16 codes, and full Newton steps of G and H, clipped at the rail, cycled about the bend. A crash is no catch, so the fault did not fail its row. A term that the step pushes against its rail is now held there and the other solved alone, and a step is halved until it lowers the correlation. The rest points of the clean tables of runs tt_2, slow_3 and fast_1 are unchanged (within 1e-12 code over the 248 words at both sigma_t), and every word of the faulty table converges, 239 of its 496 rest points with H on the rail.

## Rest point at slow with the slipped bank

With the fault's patch applied, the model bench at slow stopped with "the calibration's rest point at word 17.250000 did not converge" (fault run of the clean-clone .ci/run of commit e02fbef), so the spur row gave no value there and the sign-off could not count the fault as caught. At that word the square term sits on its rail and G's correlation crosses zero so gently that the damped steps crept toward it and ran out of rounds. Where they do not settle, the rest point is now found as the sign LMS finds it: each term walks against the sign of its own correlation, halving its step at each reversal and growing it while the sign holds. On the delays of that run's 19 codes all 248 words now give a rest point (17.25: G 127.6, H on its rail at sigma_t 1.6 ps; scratch, Python alone, no new transistor run). The clean laws still settle under the damped steps, so their figures do not change. Test: tests/test_spur.py, the walk alone against the damped steps' answers.
