# DTC bench left the detector unmeasured near balance

The dtc bench drove the SAFF's data with the reference itself, so the data led every clock edge by the whole DTC delay and each decision was trivial. The output also drove no divider release stage, which it does in pll_analog, so the measured delays were those of a lighter load. The bench now hangs div_release on the DTC output (held idle with div_rst and fo low) in both its decks.

A second transient measures the detector. It holds the DTC at code 0 and places the data edge of each cycle at a chosen lag after the clock edge expected from the sweep. A coarse pass covers -30 to +30 ps in 2.5 ps steps, and a fine pass puts 21 points across the pair of coarse points where the decision changes. Lag, decision and resolution time are measured from the waveforms, not taken from the stimulus, because the measured lag wanders by up to 0.1 ps from the requested one. The latch's decision is read from set_b and reset_b, which are both precharged high, at the moment they first differ by half the supply. Its resolution time runs from the clock edge to that moment.

| Figure | Meaning |
|---|---|
| detector_offset_ps | data lag (data edge minus clock edge) at which +1 and -1 are equally likely, midway between the two points at the split |
| detector_resolution_ps | median resolution time of the points 10 ps or more from balance |
| metastable_window_ps | span of lag over which the resolution time exceeds detector_resolution_ps by more than 10 ps |
| detector_mixed_ps | span of lag over which the sweep holds both decisions (0 when they never overlap) |

The window is wide and not symmetric, because data that arrives a few picoseconds early is still resolved slowly. Outside the fine pass, its ends are interpolated between coarse points 2.5 ps apart.

The first whole-bench runs (schematic, DTC with the 40 fF ramp capacitor, which does not bear on the code 0 output edge) gave:

| Case | Offset (ps) | Window (ps) | Resolution (ps) | Run |
|---|---|---|---|---|
| tt | +0.107 | 3.13 | 10.16 | build/h/tt_base40 |
| slow | -0.764 | 10.04 | 14.52 | build/h/slow_base40 |
| slow, -40 C | -0.476 | 7.07 | 12.35 | build/h/slow_cold_base40 |
| fast, 0.665 V | +0.589 | 0.75 | 8.18 | build/h/fast_low_base40 |

With the 80 fF ramp capacitor, slow and -40 C gave +0.017, 6.65 and 12.51 ps (build/h/slow_cold), tt gave +0.030, 3.56 and 10.18 ps with no mixed span (build/h/tt), tt with cap_scale at 1.2 gave -0.418, 3.87 and 10.70 ps (build/h/cap_high), and fast gave +0.499, 0.48 and 7.34 ps (build/h/fast). At fast and 125 C the sweep decided +1 at a lag of -0.34 ps between -1 decisions at -0.39 and -0.24 ps, and the bench stopped, because it required the decisions to change sign once. That is the latch's hysteresis at work, not a garbled sweep. The offset is now taken where the fewest decisions fall on the wrong side of a single split (the 50% point), the span of lag that holds both decisions is printed as detector_mixed_ps, and only a sweep with more than a quarter of its decisions on the wrong side fails. The run repeated with this rule (build/h/fast_hot, the first one kept in build/h/fast_hot_first) gives an offset of -0.29 ps, a window of 2.12 ps, a resolution time of 8.65 ps and a mixed span of 0.044 ps.

The run at slow and -40 C with the 40 fF capacitor was made before the offset was defined as a lag and printed the lead (clock edge minus data edge), 0.476 ps, which is given here as a lag. The latch keeps about 0.4 ps of hysteresis (see the note on the detector offset), and every sweep here moves the data later from cycle to cycle, so the offsets are those of data moving later.

Runs: the detector transient alone at tt (scratch, schematic), and the whole-bench runs in the table.
