# Stand-in divider read point against the transistor divider

The stand-in divider reads p where its upper count run ends, a fixed number of input periods into the interval, and its output edge follows the tap edge itself. The count was set from the blocks bench at 5 GHz and tt. benches/loop/divider_fit.py measures both on transistors at the corner at the loop's DCO frequency (4.5625 GHz), in a deck (benches/loop/divider_fit.sp) of the transistor divider behind kit buffers on tap, p, rel and div_rst, loaded by the transistor detector.

After the release, p0 moves 32 times between 2 and 3 (the loop's two ratios at 18.25), once an interval. The changes are spaced by the mean of the two intervals plus a thirtieth, so they slide once through a whole interval. An interval holding exactly one change counts 16 + the new p when the change took effect and 16 + the old one when it came too late; any other count fails. The read point is the time after the interval's start (the previous output edge at half the supply) up to which a change still takes effect, bracketed by the latest change taken and the earliest too late, for each direction. The same deck with the stand-in in place of the divider gives the stand-in's, and the stand-in's read moves one input period later for each count taken off read. The output edge delay runs from the tap edge that launched the first cell's edge to the output edge.

| Corner | Transistor, 2 to 3 (ns) | Transistor, 3 to 2 (ns) | Stand-in at read = 2, 2 to 3 and 3 to 2 (ns) | Fitted read | Residual (ps) | Edge delay (ps) | CPU |
|---|---|---|---|---|---|---|---|
| tt | 3.34 to 3.61 | 3.37 to 3.85 | 2.84 to 3.11, 2.86 to 3.35 | 0 | -62 | 89.2 | 232 s |
| slow | 3.30 to 3.57 | 3.33 to 3.82 | 2.84 to 3.11, 2.87 to 3.36 | 0 | -25 | 125.5 | 237 s |
| fast | 3.31 to 3.58 | 3.34 to 3.83 | 2.84 to 3.11, 2.86 to 3.35 | 0 | -35 | 65.7 | 309 s |

The transistor divider takes p about two input periods later than the stand-in at read = 2, so the fitted read is 0. At read 0 the stand-in reads p at the end of its upper run of 16 counts and then counts p - 1 more, which cannot give p = 0 (ratio 16): the stand-in needs its count rearranged before it can read that late at words below 17. At 18.25 p arrives from the logic about 2 ns before the interval ends, well before either read point, so the settling run's counts do not depend on the difference. The stand-in's output edge follows its tap edge within 0.3 ps, where the transistor divider's follows 66 to 126 ps later. A constant delay only moves the DCO phase at which the loop settles. The loop bench now measures the edge delay at the corner and delays the stand-in's output edge by it, and the settling start allows for it (see the note on the stand-in divider edge delay).

The fit is a bench of its own, loop_divider_fit, which no row reads and the loop bench does not call, so the sign-off does not run it. Through `signoff sim` at tt it gave the table's tt row again (read 0, residual -62.5 ps, edge delay 89.2 ps, stand-in edge 0.3 ps) in about 226 s.

Runs: benches/loop/divider_fit.py by hand at each corner with the corner's header and the schematic cells (scratch, schematic for the divider, model for the stand-in). CPU is the sum of both decks, at fast with each deck repeated under the 2 ps cap after a step failure under 3 ps (at tt the sum of ngspice's analysis times, 172 and 60 s). The loop_divider_fit run at tt was made with signoff sim at commit 1a38c56 and its time is the run's wall time on one thread.
