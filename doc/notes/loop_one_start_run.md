# One transistor start run moved to the preset code

The loop bench made two transistor start runs at every corner, because the first is preset from the DCO fit and the ring in the whole deck runs 0.06 % (fast) to 0.43 % (slow) off that fit, so the code it asks for has another whole part. The second start run only served to give the first compare of the new whole code, from which the reference step is set, and to refine the code by the secant of the two runs. The code that the first run asked for was already within 0.21 codes of the secant's.

The first start run's edges are now moved to the new code. The preset reaches the ring 1 ns after reference edge 0, and from there every ring period is scaled by the held frequency of the first run over the held frequency predicted at the new code by the fitted step. The divider edge of the first compare stays the same ring edge, so it moves by the same scale, and the DTC edges do not move. This holds only while the divider counts from the same ring edge after its release. The bench therefore falls back to a second start run, as before, when a ring edge enters or crosses a window of 0.1 of a period either side of the release edge as it moves, or when the new code is more than 16 codes away.

The prediction was checked on the start runs of the previous revision, each pair at one corner, by moving the first run to the second run's code.

| Corner | Start runs | First compare, first run | Predicted at the second code | Second run | Code from one run | Code from two runs |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 189, then 183 | -109.5 ps | -86.5 ps | -86.4 ps | 183.764 | 183.557 |
| slow | 159, then 148 | +80.8 ps | edge near the release | +125.4 ps | 148.794 | 148.802 |
| fast | 144, then 142 | +28.8 ps | +36.8 ps | +37.2 ps | 142.896 | 142.835 |

At slow the ring edge before the release moves from -30.5 ps to about -2.6 ps, and in the second run it sat at -0.4 ps and was not counted. The transistor run at that code then had the same edge 0.4 ps before its release. Taking the ring's scale from the reference edge at which the code is set (5 ns) in place of 1 ns later put the prediction 1.0 to 4.3 ps off. Single-code DCO runs at the two start codes of each corner gave a local step within 2 % of the fitted one, which moved the predicted code by less than 0.05 codes, so no extra DCO run is made.

The transistor run moves the reference by the distance of the first compare from the -6 ps aimed at, normally from the edge after the release on. Where a moved ring edge meets the release window, the move now starts a quarter period before the release edge, so that the release moves with the first compare, and the window is taken about the moved release. The divider's edge is still the same ring edge after the release, and the DTC edge of the first compare moves exactly as before. A second start run is made only where a ring edge meets the window about the release both in place and moved.

At slow (s4_loop_slow_1, schematic) the start run at 159 and 55/64 predicted a first compare of +124.7 ps at 148, against +125.4 ps from the second start run of the previous revision, so the release moved by +130.7 ps. The ring edges about it were predicted 132.1 ps before and 87.0 ps after it, and the transistor run had them 131.3 ps before and 87.7 ps after it. Its first compare was -5.39 ps, its largest error 11.876 ps against 11.262 ps with two start runs, with no count or sign error, and slow now makes one start run.

The one-run code misses the secant's by 0.21 codes at tt, which is about 0.27 ps a cycle of drift at the preset that tracking takes up. The bench prints the predicted first compare, and the transistor run's own first compare shows whether the -6 ps aimed at was met.

The transistor pair that replaced the transistor run is preset at the start run's own code, with the word set to the ring's frequency there, so its edges are no longer moved (note: Transistor run paired with a zero-gain run).

Runs: s4_loop_slow_1, loop bench at tt, slow and fast of the previous revision (schematic), both start runs' raw files read again, and single-code DCO decks at the start codes written from that run's fit decks (scratch, schematic).
