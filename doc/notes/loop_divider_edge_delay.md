# Stand-in divider edge delay

The loop bench measures the transistor divider's output edge delay at the corner and gives it to the stand-in divider of the settling run. The stand-in's output edge then follows the DCO edge that ends its count by that delay, as the transistor divider's does, and the settling start places the first compare for it.

## Measurement

The edge run (`divider_fit.loop_edge_delay`) was first the transistor deck of the read-point fit with p held at 2 and no p changes. It stopped after three output edges past the release and took the mean delay of the last two from the tap edge that launched the first cell's edge.

| Run | Corner | Edge delay (ps) | CPU |
|---|---|---|---|
| divfit_edge_tt (four edges, hand run, schematic) | tt | 89.18 | 32.9 s |
| divfit_loop_tt2 (loop bench, stopped in its settling run, schematic) | tt | 89.17 | 23.1 s |

The edge delay now comes from the read run of the loop bench's divider fit, as the mean over its output edges after the first (see the note on the stand-in divider read point): 89.18, 125.54 and 65.72 ps at tt, slow and fast (readfit2 runs), against 89.2, 125.5 and 65.7 ps from the whole-interval fit.

## Stand-in delay

The stand-in divider takes the delay as its edge_delay parameter. A 1 V/ns ramp starts on the rising edge of its undelayed output level, and the output rises where the ramp crosses edge_delay, as the DTC stand-in times its edge. The count is not delayed, so the stand-in still reads p at its own read point relative to the tap.

In a stand-in deck on an ideal 4.5625 GHz tap (divfit_tline, model), the output edge moved 1.1 ps at edge_delay = 0 and 88.6 ps at edge_delay = 89 ps against the stand-in without the ramp.

The ramp starts on a step of the level 50 mV wide. With a 5 mV step the settling run at tt stopped with the time step too small at 1.37 ns under the 3 ps cap (divfit_loop_tt2, and its first 3 ns by hand in divfit_settle_check), where the level hovers at half during reset. With 50 mV its first 12 ns ran under the 3 ps cap in 12.95 CPU-s, against 11.41 CPU-s for the stand-in without the ramp (divfit_settle_check, schematic for the DTC and detector), about 13% more.

A lossless line was tried first and dropped because it sets the solver's steps. The settling start deck at tt (18 ns, fixed phase, divfit_tline_loop, schematic for the DTC and detector) gave:

| Delay element | Time points | CPU |
|---|---|---|
| none | 6143 | 11.7 s |
| ramp on the output level | 6141 | 10.7 s |
| 1 Mohm line on the tap input | 10000 | 20.4 s |
| LTRA line, lossless, nocontrol, on the output level | 17734 | 28.8 s |
| 1 Mohm line on the output level | 26579 | 46.4 s |

A 50 ohm line on the tap input stopped the settling start with the time step too small at vss near 1.8 ns under each of the five solver sets (divfit_loop_tt, which failed after 514 CPU-s). A 50 ohm line referred to ground stopped at 1.86 ns.

## Settling start

The settling start run finds the DCO edge that the divider edge follows by edge_delay among the DCO edges after the release, and advances the DCO so that this edge plus edge_delay lands PHASE_ERROR from the DTC edge (`loop.start_shift`). At tt the first compare was 9.9 ps at phase 0 and the DCO was advanced 38.1 ps (divfit_loop_tt2). A target after the divider edge is reached one period later, which holds only while no DCO edge passes the release on the way.

## Read point

Delaying the p bits as the count sees them moves the stand-in's read point earlier, by the delay. The transistor divider reads p 0.46 to 0.50 ns later than the stand-in at read = 2, so no delay of p can fit it, and the output edge delay adds its own 66 to 126 ps to the gap when read from the output edge. The stand-in's count is rearranged instead, to read p before the 16th input edge of the interval at read 0 and to count 16 at p = 0 (note: Stand-in divider read point against the transistor divider).
