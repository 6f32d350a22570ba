# DTC bench cost at the corners and crossings

The sign-off runs the dtc bench six times: at tt, slow and fast, and at the three crossings of its own rows (slow at -40 C, fast at 125 C and 0.665 V, fast with cap_scale and res_scale 1.2). Each run made the same 281-cycle transient (a warm-up cycle, 256 codes and 24 jump cycles) and the two detector sweeps (26 and 22 cycles). The crossing rows read only dtc.range_ps and dtc.max_step_ps, so most of each crossing run was spent on figures that no row reads there.

## Crossing runs

signoff passes a crossing to a command bench only as moved values of SIGNOFF_TEMP, SIGNOFF_VDD, SIGNOFF_CAP_SCALE and SIGNOFF_RES_SCALE, and SIGNOFF_CORNER keeps the corner's own name. No other variable marks it. This was read from the environment of a plain fast run and of runs with `--at` (s4_dtc_envprobe_plain, s4_dtc_envprobe_at). Note that `signoff sim` without `--at` runs the bench at the corner and at each crossing applied to that corner, and that `--at temp=125 --at vdd=0.665` alone also ran the passives crossing on top of it, so a single setting is run by giving all four values.

The bench compares temperature, supply, cap_scale, res_scale and wire_scale with the corner's own values in the specification table. When any of them differs, it runs its settle runs and the 256 codes only, and prints range, largest step, runts, LSB, delay at code 0, INL, fitted INL, power and detector errors. The jump cycles and the detector sweeps run only at the corner's own setting, where their figures are judged. A setting that equals the corner's own values is a plain corner run and makes every figure. A corner missing from the table, or a table that cannot be read, fails the bench.

## Detector data in the code sweep

In the code-sweep transient the detector is the DTC's load, and its data and complement only have to lead every clock edge. They now come from ideal ramps behind the kit buffer's measured output resistance, as the code bits do. The reference buffer keeps its kit cell, and so do the data buffers of the detector sweeps, whose edges are timed.

The ramps take the reference's own 20 ps edge, not the kit buffer's measured edge, so that their corners fall on the reference's breakpoints. With the kit edge (8.2 ps at tt) each rising data edge added two breakpoints a cycle, and the whole sweep at tt took 130766 time points against 125163 with the kit cells, which cancelled the cheaper points. On the 15-code deck at tt, run in pairs at the same time, the three ways compare as follows.

| Data drive (15-code deck, tt) | Newton iterations | Time points | CPU-s |
|---|---|---|---|
| BUFx2 kit cells | 30220 | 7965 | 30.2, 28.2 |
| ramps of the kit edge | 31464 | 8278 | 28.6 |
| ramps of the reference's edge | 30632 | 8015 | 27.9 |

The delays of that deck moved by at most 0.006 ps. The whole bench at tt is compared under Tolerance below.

## Solver sets

At tt the code-sweep transient takes about 470 time points a cycle: 82 on the rising reference edge, 127 on the DTC edge with the capture pulse and the detector's decision, 187 on the falling edge (reference, ramp reset and code bits), and about 75 at the 50 ps cap between edges. Each point takes about three Newton iterations, 26% of the attempted points are rejected, and device evaluation is 91% of the time.

| Options beyond `klu abstol=1e-10` (15-code deck, tt) | Cap | Result |
|---|---|---|
| `chgtol=1e-17 trtol=1` (the bench's set) | 50 ps | ran, 468 points a cycle |
| `chgtol=1e-17 trtol=1` | 200 ps | ran, 425 points a cycle |
| `chgtol=1e-17 trtol=1` | 1 ns | ran, 421 points a cycle |
| `chgtol=1e-18 trtol=1` (the fallback) | 50 ps | ran, 734 points a cycle |
| `chgtol=1e-17 trtol=7` | 50 ps | step too small at 2.1 ns |
| `chgtol=1e-16 trtol=1` | 50 ps | step too small at 22 ns |
| `chgtol=3e-17 trtol=1` | 200 ps | step too small at 30 ns |
| `chgtol=1e-17 trtol=2` | 200 ps | step too small at 30 ns |
| `chgtol=1e-17 trtol=1 reltol=2e-3` | 200 ps | step too small at 31 ns |
| `cshunt=1e-17` | 200 ps | step too small at 2.0 ns |
| `chgtol=1e-17 trtol=1` with `xmu=0.3` or `itl4=40` | 1 ns | ran, the same iterations as without |
| `chgtol=1e-17 trtol=3 method=gear` | 200 ps | ran, 3% fewer iterations, delays 0.13 ps and power 1.6% off |
| `chgtol=1e-17 trtol=1 method=gear` | 200 ps | ran, 32% more iterations |

Every failure was at an internal node of the reference's kit cell, so the charge and truncation tolerances are what keep that cell converging, and no looser set runs. Only the cap between edges is free. A 200 ps cap took 4% fewer points over the whole sweep at tt with figures inside the tolerance below, but the code sweep at slow and -40 C then stopped with the time step too small at 520 ns (s4_dtc_new_slow_cold), where the 50 ps cap ran through (s4_dtc_new50_slow_cold). The bench keeps the 50 ps cap.

The repeat with the tighter charge tolerance never ran before. ngspice exits with status 1 on a step failure, and the bench looked for the reason only in the exception's text, which names the exit status. It now reads the run's log.

## Tolerance

A figure is taken as unchanged when it moves by less than the solver alone moves it. That was measured at tt with one deck (detector data on ramps of the kit edge) under the bench's set and under its fallback set (`chgtol=1e-18`), in s4_dtc_centered_tt and a scratch run of the same bench. The change itself is the bench before this revision (s4_dtc_base_tt) against the final one (s4_dtc_tt). All are schematic.

| Figure at tt | Solver alone | Before, after | Tolerance judged against |
|---|---|---|---|
| delay of any code | 0.026 ps | 0.012 ps | 0.03 ps |
| step of any code | 0.021 ps | 0.018 ps | 0.03 ps |
| range_ps | 419.538, 419.564 | 419.535, 419.540 | 0.03 ps |
| max_step_ps | 1.6775, 1.6825 | 1.6794, 1.6795 | 0.03 ps |
| delay0_ps | 108.166, 108.147 | 108.169, 108.163 | 0.03 ps |
| inl_ps, fit_inl_ps | 1.354, 1.351 and 0.256, 0.258 | 1.358, 1.362 and 0.260, 0.253 | 0.03 ps |
| jump_error_ps | 0.011, 0.006 | 0.010, 0.012 | 0.03 ps |
| power_uw | 44.05, 44.05 | 44.05, 44.05 | 0.01 uW |
| detector_offset_ps | 0.0305, 0.1415 | 0.0338, 0.0305 | 0.12 ps |
| metastable_window_ps | 3.575, 3.100 | 3.590, 3.572 | 0.5 ps |
| detector_resolution_ps | 10.184, 10.186 | 10.184, 10.184 | 0.01 ps |

At slow and -40 C a 13-code deck under the two sets moved the delays by up to 0.044 ps and the steps by up to 0.023 ps, so the solver's share grows with the delay. The figures of the other settings are compared with the revision before in the table under Runs.

At a crossing, power_uw is higher than the full bench's by about 0.3% (46.62 against 46.49 uW at slow and -40 C). The full bench captures the first jump code (123) on the last sweep edge, so its last ramp reset recharges fewer banks, while at a crossing every bank stays on. No row reads power at a crossing.

## Runs

The final runs were made with `signoff sim signoff/mayvane.toml dtc --corner C` and all four of temp, vdd, cap_scale and res_scale given with `--at`, one setting a run, two runs at a time on a machine shared with other benches (schematic). Before is the revision before this one, from its own runs at each setting (an earlier working state, schematic, and s4_dtc_base_tt at tt).

| Run (out folder) | range_ps | max_step_ps | fit_inl_ps | Before: range, step, fitted INL | CPU-s |
|---|---|---|---|---|---|
| tt (s4_dtc_tt) | 419.540 | 1.6795 | 0.253 | 419.535, 1.6794, 0.260 | 517.3 |
| slow (s4_dtc_slow) | 538.551 | 2.1698 | 0.493 | 538.55, 2.1675, 0.492 | 466.7 |
| fast (s4_dtc_fast) | 331.193 | 1.3311 | 0.173 | 331.20, 1.3228, 0.172 | 595.0 |
| slow at -40 C (s4_dtc_slow_cold) | 725.276 | 2.9095 | 0.251 | 725.26, 2.9045, 0.243 | 453.8 |
| fast at 125 C and 0.665 V (s4_dtc_fast_hot_low) | 236.722 | 0.9488 | 0.177 | 236.72, 0.9501, 0.176 | 398.3 |
| fast with both passives 1.2 (s4_dtc_fast_passives) | 789.689 | 3.1462 | 0.225 | 789.69, 3.1469, 0.225 | 447.0 |

The detector figures at the corners are an offset of 0.0305, -0.7313 and 0.4986 ps and a metastable window of 3.572, 10.017 and 0.476 ps (tt, slow and fast), and the jump errors are 0.012, 0.045 and 0.008 ps. No run needed the fallback set. The six runs took 2878 CPU-s, and the slowest took 595 s. The bench before this revision took 654 CPU-s at tt on the same machine within the same hour, against 517 s now, and each crossing run now leaves out the 24 jump cycles and both detector sweeps, about a quarter of a corner run. That is 48 CPU-minutes against the 45 that the plan's CI budget gives the dtc bench, because every cycle still takes about 430 time points under the tolerances that the reference's kit cell needs. CPU time on the shared machine also varies by about 10% between identical runs (462.9 and 422.5 s for one crossing deck in s4_dtc_new50_slow_cold and s4_dtc_centered_slow_cold).
