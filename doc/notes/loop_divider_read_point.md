# Stand-in divider read point against the transistor divider

The stand-in divider read p where its upper count run ends, a fixed number of input periods into the interval, and its output edge followed the tap edge itself. The count was set from the blocks bench at 5 GHz and tt. benches/loop/divider_fit.py measures both on transistors at the corner at the loop's DCO frequency (4.5625 GHz), in a deck (benches/loop/divider_fit.sp) of the transistor divider behind kit buffers on tap, p, rel and div_rst, loaded by the transistor detector.

After the release, p0 moves 32 times between 2 and 3 (the loop's two ratios at 18.25), once an interval. The changes are spaced by the mean of the two intervals plus a thirtieth, so they slide once through a whole interval. An interval holding exactly one change counts 16 + the new p when the change took effect and 16 + the old one when it came too late; any other count fails. The read point is the time after the interval's start (the previous output edge at half the supply) up to which a change still takes effect, bracketed by the latest change taken and the earliest too late, for each direction. The same deck with the stand-in in place of the divider gives the stand-in's (the stand-in before the fix below, at read 2), and the stand-in's read moves one input period later for each count taken off read. The output edge delay runs from the tap edge that launched the first cell's edge to the output edge.

| Corner | Transistor, 2 to 3 (ns) | Transistor, 3 to 2 (ns) | Stand-in at read = 2, 2 to 3 and 3 to 2 (ns) | Fitted read | Residual (ps) | Edge delay (ps) | CPU |
|---|---|---|---|---|---|---|---|
| tt | 3.34 to 3.61 | 3.37 to 3.85 | 2.84 to 3.11, 2.86 to 3.35 | 0 | -62 | 89.2 | 232 s |
| slow | 3.30 to 3.57 | 3.33 to 3.82 | 2.84 to 3.11, 2.87 to 3.36 | 0 | -25 | 125.5 | 237 s |
| fast | 3.31 to 3.58 | 3.34 to 3.83 | 2.84 to 3.11, 2.86 to 3.35 | 0 | -35 | 65.7 | 309 s |

Runs: benches/loop/divider_fit.py by hand at each corner with the corner's header and the schematic cells (scratch, schematic for the divider, model for the stand-in). CPU is the sum of both decks, at fast with each deck repeated under the 2 ps cap after a step failure under 3 ps (at tt the sum of ngspice's analysis times, 172 and 60 s). Through `signoff sim` at tt, at commit 1a38c56, it gave the tt row again in about 226 s of wall time on one thread.


The transistor divider takes p about two input periods later than the stand-in at read = 2, so the fitted read is 0. At read 0 the stand-in first read p at the end of its upper run of 16 counts and then counted p - 1 more, which cannot give p = 0 (ratio 16).

## Fix

The stand-in's count is rearranged so that every read count serves every p: where read - 1 + p is -1 (read 0 and p 0), the interval ends on the read edge itself and the count goes back to 47 (model/standins.sp). It so takes p before the (16 - read)-th input edge after the one that its output edge follows, and its output edge is the (16 + p)-th. On ideal sources at 4.5625 GHz (tests/test_loop_fits.py, model) it counts 16 at p = 0 with read 0, and measured as below it fits its own read count at read 0 and read 2.

The loop bench fits read and the output edge delay at the corner before its settling run (`divider_fit.loop_fit`), in the deck above:

- A release run holds p at 2 until the first output edge after the release (13.4 ns).
- A read run of the same deck moves p once in each of ten intervals, from 2 to 3 and back in turn, at offsets half a period apart from 2.5 periods before the stand-in's read at count 0 to 2 periods after it. Each interval's length is planned from where the offset falls against the read at count 0 plus half a period, so a read point in that half period leaves every offset as planned, and one elsewhere only slides the later offsets by a period, which the window, taken from the run's own edges, allows. The two directions together bracket the read point within half a period. A first plan ran from 3 periods before to 1.5 after and planned an interval as taken only below the read at count 0: a read point a quarter period past that read then slid every later offset by a period and left a bracket a whole period wide, whose middle falls on the boundary between two read counts (the made-up divider of tests/test_loop_fits.py showed it before any transistor run).
- The read count is the one whose stand-in read lies nearest the middle of the span that both directions' windows leave; a read point later than the 16th input edge plus half a period fails, since no stand-in count reads that late. The edge delay is the mean over the read run's output edges after the first.

| Corner | 2 to 3 (ns) | 3 to 2 (ns) | Read | Stand-in read minus the divider's (ps) | Edge delay (ps) | CPU |
|---|---|---|---|---|---|---|
| tt | 3.340 to 3.558 | 3.232 to 3.451 | 0 | 22.4 | 89.18 | 81.5 s |
| slow | 3.309 to 3.528 | 3.204 to 3.423 | 0 | 15.4 | 125.54 | 81.4 s |
| fast | 3.359 to 3.577 | 3.250 to 3.469 | 0 | 27.4 | 65.72 | 122.8 s |

Runs: readfit2_tt, readfit2_slow and readfit2_fast, the loop_divider_fit bench through `signoff sim` at commit 10e2bfc (schematic for the divider, the detector and the kit drivers). The bench now runs the loop bench's fit first and then the whole-interval fit above for comparison, which gave read 0 again at tt and slow (residuals -63.7 and -27.0 ps, edge delays 89.17 and 125.53 ps, in the same runs). At fast both of the fit's runs stopped with the time step too small under the 3 ps cap and were run again under 2 ps, which is most of its extra CPU, so at fast the fit now starts at 2 ps. The bench's message for such a rerun named the cap that had failed as the one rerun under; it now names both (mayvane/spice.py, run_stepped).

The settling runs pass the fitted read and edge delay to the stand-in. At 18.25 the logic sets p about 2 ns before the interval ends, so the settling run's counts do not depend on the read point; at words whose ratios include 16 they do.

## Effect on the settling run

With the fitted read and edge delay, the settling runs moved as below against the clean-clone run of 009cef2 (clean-clone .ci/run of commit a7f99b6, schematic for the DTC and detector).

| Corner | Mean of the last 20 (ps) | Largest over the last 64 (ps) | Decisions against the error, of those judged |
|---|---|---|---|
| tt | -0.570 (was -1.704) | 1.939 (3.45) | 4 of 130 (38 of 166) |
| slow | -1.067 (-2.225) | 3.239 (3.84) | 15 of 155 (43 of 178) |
| fast | -0.753 (-1.269) | 3.212 (3.00) | 5 of 157 (43 of 168) |
| tt, wire scale 2 | -0.044 (-0.849) | 2.021 (2.55) | not judged |

At slow the same deck under the 2 ps cap gave -0.862 ps, at most 2.263 ps and 20 of 153 (readfit_loop_slow, commit 10e2bfc), so the solver alone moves the slow figures by about 0.2 ps in the mean and 1 ps in the largest error (note: Slow settling run stopping under the first solver set). At tt and fast the hand runs readfit_loop_tt and readfit_loop_fast gave the figures of the table.

The fit changed the output edge's timing (66 to 126 ps later against the DCO edge) and its shape (it now rises on the ramp's step, where it followed the DCO's own edge), and the read count; at 18.25 the counts do not depend on the read. A constant delay alone only moves the DCO phase at which the loop settles, so the edge's shape at the detector is the likelier cause of the change, but these runs do not separate the two.

The transistor runs, which have the transistor divider, started from the settling runs' mean codes (189.594, 159.844 and 144.594 against 189.6, 159.85 and 144.59) and gave the same largest errors as before: 7.378, 11.876 and 9.220 ps.
