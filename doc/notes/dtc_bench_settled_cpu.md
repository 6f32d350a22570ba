# DTC bench cost with the settled start

With the switched-capacitor reference the dtc bench ran 28 warm-up cycles at code 255 before its code sweep and 12 at code 0 before each detector sweep, and each cycle cost about 30% more than before, so its six runs took 70.6 CPU-minutes against the 45 that the plan's CI budget gives it. The bench now starts every deck from the reference's settled state at code 0 (note: DTC reference started settled), so the warm-up cycles are gone. It still misses its line.

## Runs

`signoff sim signoff/mayvane.toml dtc` with temp, vdd, cap_scale and res_scale all given with `--at`, one setting a run, two runs at a time on a machine shared with other benches, 120 fF ramp capacitor (schematic). The start columns are the largest distance of amp, the diode node and sense from the settled state over the first four cycles of the code sweep.

| Run (out folder) | range_ps | max_step_ps | lsb_ps | fit_inl_ps | runts | jump_error_ps | offset, window (ps) | start (uV) | CPU-s |
|---|---|---|---|---|---|---|---|---|---|
| tt (b1_tt) | 397.77 | 1.5810 | 1.5599 | 0.166 | 0 | 0.148 | +0.056, 2.546 | 0.7, 0.5, 10.5 | 760.0 |
| slow (b1_slow) | 483.81 | 1.9329 | 1.8973 | 0.404 | 0 | 0.083 | -0.777, 9.828 | 1.4, 5.6, 28.9 | 674.7 |
| fast (b1_fast) | 372.72 | 1.5013 | 1.4616 | 0.033 | 0 | 0.356 | +0.425, 0.418 | 3.5, 1.8, 10.4 | 781.4 |
| slow at -40 C (b1_slow_cold) | 441.28 | 1.7674 | 1.7305 | 0.176 | 0 | | | 5.4, 3.0, 33.4 | 618.9 |
| fast at 125 C and 0.665 V (b1_fast_hot_low) | 405.34 | 1.6043 | 1.5896 | 0.049 | 0 | | | 1.1, 1.2, 4.9 | 478.6 |
| fast with both passives 1.2 (b1_fast_passives) | 373.03 | 1.4819 | 1.4629 | 0.193 | 0 | | | 1.6, 0.9, 8.2 | 589.2 |

The six runs took 3902.8 CPU-s (65.0 minutes), against 70.6 minutes with the warm-up. Every row is met as before, and no detector decided wrong in the code sweeps. Against the runs with the warm-up on the same circuit (tt and slow, note: DTC tail current from a switched-capacitor reference) the range moved by at most 0.05 ps, the largest step by 0.011 ps and the detector offset by 0.24 ps at slow. The warm-up ended at code 255, so the sweep's first codes carried that jump, and they no longer do. Fast and the crossings had run only with the 80 fF ramp capacitor, and against those runs the range is 1.2 to 2.5 ps shorter and the largest step 0.015 to 0.040 ps smaller.

Fast and slow at -40 C were first run with a single pass of settle runs. Slow at -40 C then started 38.1 uV from its settled state on amp, within the 50 uV check but with little margin, because its five-cycle run left the fixed point 1.7 mV out (run a1_slow_cold_onepass, 583.8 CPU-s). The settle runs now repeat from each new preset until a run stays within half the check, which took 22 runs instead of 12 at slow and -40 C and 14 at fast.

## Where the time goes

| Run | settle runs (CPU-s, runs) | code sweep (s, time points) | detector sweeps (s) |
|---|---|---|---|
| tt | 50.5, 11 | 599.7, 134406 | 108.8 |
| slow | 44.8, 12 | 536.3, 120769 | 91.5 |
| fast | 69.7, 14 | 593.5, 146989 | 116.7 |
| slow at -40 C | 90.5, 22 | 526.8, 125248 | |
| fast at 125 C and 0.665 V | 43.5, 13 | 435.3, 113474 | |
| fast with both passives 1.2 | 39.2, 11 | 548.9, 134308 | |

These are ngspice's own analysis times, and the rest of each run is the kit driver deck and ngspice's start-up. The code sweep spends 440 to 525 time points a cycle: about 95 on the rising reference edge, 90 to 110 on the output edge with the capture pulse and the detector's decision, 105 on the falling edge and 70 on the ramp reset at high codes, and about 70 at the 50 ps cap between edges. The reference's switched capacitor switches on the reference's own edges, so it lengthens those stretches rather than adding its own.

## Options measured and not taken

On a six-cycle deck of the bench at tt started settled (scratch, schematic):

| Change | Time points | CPU-s | Delays |
|---|---|---|---|
| the bench as it is | 3444 | 14.3 | |
| `reltol=2e-3` | 2843 | 13.5 | all 0.05 to 0.07 ps early, steps within 0.015 ps |
| cap of 200 ps between edges | 3222 | 16.6 | within 0.005 ps |
| release stage taken off the output | 3429 | 14.0 | 0.45 ps early |
| `chgtol=1e-16` with `xmu=0.3` or `0.2`, 200 ps cap | | | time step too small at the reference's kit cell within 6.2 ns |

The DTC alone at a held code, with ties on its bits and nothing on its output, took 435 time points a cycle, so the loads and the code changes add only about 10%. A looser relative tolerance would take about 17% of the points but moves every delay by more than the solver tolerance of the note on the DTC bench cost at the corners and crossings, and with a 200 ps cap it stopped the bench at 31 ns on the earlier circuit. Reaching 45 minutes needs about a third fewer time points in every cycle, which no option set that runs through the reference's kit cell has given.
