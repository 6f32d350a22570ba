# Time steps of the band table

Nearly every accepted time point of a tuning run lies at the run's step cap. In the band table and start-up runs of t_dco_tt_1, t_dco_slow_1 and t_dco_fast_1b, 97 to 99% of the steps sat at the cap, in the slow half as much as in the fast half, so the cap alone sets a run's cost. Each half of the band table now takes 50 steps in its shortest period at code 255, the project's rule for a frequency, capped at 3 ps and at 2 ps at fast (`tuning.band_step`). The code runs take the step of their band's half, so a code and the table it is predicted from share one step.

| Half | tt | slow | fast |
|---|---|---|---|
| bands 0 to 31 | 2.1 ps | 3.0 ps (cap) | 1.4 ps |
| bands 32 to 63 | 3.0 ps (cap) | 3.0 ps (cap) | 2.0 ps (cap) |

## Longer steps stop the slow half

At 50 steps a period the slow half would take 5.2 ps at tt, 8.5 ps at slow and 3.1 ps at fast. Each stopped with the time step too small at the TIEHI cell's internal gate (xhigh.n_m0_g), code 255, wire scale 1:

| Corner and cap | Result |
|---|---|
| tt, 5.2 ps | stopped at 4.66 ns |
| tt, 4 ps | stopped at 13.6 ns |
| tt, 3 ps | ran, 46.9 CPU-s |
| slow, 8.5 ps | stopped at 36.4 ns |
| slow, 4 ps | ran, 54.7 CPU-s |
| fast, 3 ps | stopped at 2.1 ns, also under gear |
| fast, 2 ps | ran, 38.6 CPU-s |

On the tt deck at 5.2 ps none of gear, itl4=50, xmu=0.4, abstol=1e-10, trtol=50, chgtol=1e-15, vntol=1e-5 and reltol=2e-3 ran through the first 8 ns. Moving the bias enable, the fine bits or band bit 5 from the tie cell to the logic supply still stopped the deck at the same node, and with nothing on the tie cell the trouble moved to node band0. Both tie cells alone, each on 100 fF, ran at a 20 ps cap. The cause therefore lies in the ring deck and was not found. The 4 ps cap at slow was not taken, because a run that stops late costs more than the cap saves.

## Frequency against the step

The fast half at fast, code 255, read these against the 1 ps table of t_dco_fast_1b:

| Cap | Median change | Largest change |
|---|---|---|
| 1.4 ps | -0.09% | -0.24% (band 2) |
| 2 ps | -0.32% | -0.91% (band 0) |

Band 0 at 1, 1.4 and 2 ps fits f0 - a h^2 with f0 = 14.31 GHz, so the 1 ps step itself reads 0.3% low and 1.4 ps 0.55%. Between the runs t_dco_C_1 and s4x_dco_C_1 (below), whose decks differ in these caps and the tap loads' next gates, the slow half at tt (2 to 3 ps) moved by a median of -0.05% and at most -0.08%, the slow half at slow by -0.02% and at most -0.03%, and the table at fast (1 ps to 1.4 and 2 ps) by -0.09% and at most -0.27%. The fast half at tt and slow kept its cap and moved by less than 0.04%.

## Shorter band windows

A band is read over 1.8 of its estimated periods after its bit's settling and half a period. With 1.6 periods after a fifth of a period, the slow half at tt, code 255, took 33.7 CPU-s against 45.5 s, but band 40, read after bit 4 opens through its BUFx2, moved by -0.30% and a share by 0.36%, and at slow the code 0 half found no whole period in one window, whose period is only estimated there. The windows were kept.

Runs: scratch decks of one table half each at tt, slow and fast, wire scale 1, with the tap loads' next gates, schematic; dco bench runs s4x_dco_tt_1, s4x_dco_slow_1 and s4x_dco_fast_1 (working tree, schematic).
