# Solver sets for the loop bench at fast with the kit driver

The fast loop bench cost 1963 CPU-s with the kit driver in its decks, over the 1800 s that a bench may take at one corner. About 1045 s of it was the settling run under `chgtol=1e-17 trtol=1` at a 3 ps cap, 200 s each of the two start runs and 400 s the transistor run, both at the 1.5 ps cap. Those sets had been chosen when the logic bits still came through BUFx2 cells (see the note on loop bench transistor decks stopping at fast), so each was tried again on the fast decks with the driver.

| Settling deck at fast | Options beyond `abstol=1e-10 cshunt=1e-17` | Cap | Result | CPU |
|---|---|---|---|---|
| first 100 ns | none (set 0) | 3 ps | step too small at 9.3 ns | 6 s |
| first 100 ns | none (set 1) | 2 ps | ran through | 85 s |
| first 100 ns | `chgtol=1e-17 trtol=1` (set 3) | 3 ps | ran through | 126 s |
| whole run, 817 ns | none (set 1) | 2 ps | step too small at 249 ns | 210 s |
| first 300 ns | none (set 2) | 1.5 ps | step too small at 223 ns, on vss#branch | 250 s |
| first 300 ns | `method=gear` | 2 ps | step too small at 53 ns | 45 s |
| first 300 ns | `chgtol=1e-17` | 3 ps | ran through | 364 s |
| first 300 ns | `chgtol=1e-17 trtol=1` | 5 ps | more than 253 s, stopped by hand | |
| whole run, 817 ns | `trtol=1` | 3 ps | step too small at 9.3 ns | 6 s |

Every set without the added charge tolerance stopped, and the charge tolerance alone cost within 5 % of the whole set, so the fast settling run keeps `chgtol=1e-17 trtol=1` at 3 ps as its first set. The sets without it take about the same number of steps (50813 against 52368 in the first 100 ns) at about 70 % of the cost a step.

The transistor deck of that run, at its preset of 142 and 57/64, ran through at the 2 ps cap in 310 CPU-s, against about 400 s at 1.5 ps, so the fast transistor run and its start runs were moved to the 2 ps cap. In the loop bench at fast (an earlier working state of this revision, schematic) the start runs at 2 ps set the preset at 143 and 58/64, the transistor run stopped with the time step too small under the 2 ps cap and was repeated at 1.5 ps. The ring then ran faster than its start runs had measured, and the error went from -11.63 ps at the first compare (aimed at -6 ps) to -8.35 ps, with every decision 1 and no sign change. loop.transistor_max_error_ps was 14.709 ps (limit 14) and sign_errors 1, where the run with both at 1.5 ps had given 9.066 ps and 0. A retry under another cap breaks the pairing of the start runs with the transistor run, which the note on the start runs' step cap describes. The fast start and transistor runs therefore start at 1.5 ps again.

That run cost 2137 CPU-s in ngspice: 20 s for the kit driver and DTC table, 152 s for the detector balance, about 110 s for the DCO fit and the settling start, 1006 s for the settling run under the added tolerance, 163 and 161 s for the two start runs and 534 s for the transistor run with its failed attempt (times from the run's file times, one thread). With the transistor run at 1.5 ps the fast bench is expected near 2100 CPU-s, still over 1800 s, and that was not run again.

Runs: scratch copies of the settling and transistor decks that the loop bench wrote in its fast run with the kit driver, with only the options and the stop changed (schematic, with the fitted stand-ins in the settling deck).
