# DCO tuning decks with the tap on first gates

The tuning decks (dco, power and model benches) used to load the DCO tap with the whole divider, DCO counter and clock buffer, with 50 fF on the buffer's output. They now load it with the first gate of each block, each driving its own next stage, from benches/tap_loads.sp on the logic supply:

| Devices | Stands in for | Fins (p, n) |
|---|---|---|
| ndivp, ndivn | clock gates of divider cell 0 (mp4, mp5, mp10, mp11 and mn6, mn7, mn13, mn14 of tspc_div23) | 9, 9 |
| ndivp_next, ndivn_next | fo0: the clock gates of cell 1 and cell 0's own mp1, mp8, mn1, mn9 | 14, 13 |
| ncntp, ncntn | clock gates of counter stage 1 (mp2, mp3 and mn3, mn4) | 4, 5 |
| ncntp_next, ncntn_next | s1: stage 2's clock gates, stage 1's mp1 and mn1 and the retimer's b1 inverter | 7, 8 |
| nbufp, nbufn | the clock buffer's first inverter | 2, 2 |
| nbufp_next, nbufn_next | its second inverter | 6, 6 |

Every net carries its wire load. The tap only reaches the ring through the tap inverter's gate on n2, so the stand-in moves the ring's frequency by much less than a band step. The bias strike deck includes the same file.

## Whole loads against first gates

Both runs are the dco bench at tt, wire scale 1, schematic, with the band and fine bits driven by BUFx2 cells and the time steps of commit 466b3cd (fast half of the bands at 2.0 ps for code 255 and 2.1 ps for code 0, slow half at 3.0 ps, code searches at 2.0 ps).

| Figure | Whole loads | First gates | Change |
|---|---|---|---|
| largest change of a band's frequency at code 0 | | | 0.096% (band 40) |
| largest change of a band's frequency at code 255 | | | 0.077% (band 34) |
| largest change of a band's fine share (relative) | | | 0.071% (band 1, code 255) |
| f_low | 2.1945 GHz | 2.1952 GHz | 0.03% |
| f_high | 9.6089 GHz | 9.6141 GHz | 0.05% |
| fine_share | 42.07% | 42.09% | 0.05% |
| fine step at 4.0 GHz (band 28, codes 116 and 133) | 0.0347% | 0.0347% | under 0.15% (print resolution) |
| fine step at 5.0 GHz (band 18, codes 106 and 122) | 0.0410% | 0.0403% | 1.7% |
| codes of 5.0 GHz | 18, 90 | 18, 89 | |
| ngspice CPU | 881 s | 487 s | |

Every band's frequency and share moves by less than 0.1%. The fine step at 5.0 GHz moves by 1.7%, which is beyond the 0.2% aimed at. That step is the difference of two runs 16 codes apart (0.65% of the frequency), so a 0.01% shift of either frequency moves it by about 1.5%. The time step alone does as much: the same first-gate deck with the code search at 2.1 ps instead of 2.0 ps gave 0.0409% (dco bench at tt, BUFx2 drivers, schematic), and moving the fast half of the band table from 2.0 to 2.1 ps moved band frequencies at code 255 by up to 0.086%. The 5.0 GHz fine step therefore cannot tell the loads apart at 0.2%, and a step taken over a wider code span would be needed to do so. The next section makes that comparison with the present decks.

Runs: dco bench at tt, both wire scales, at commit 25680b1 (whole loads, CPU 881 s at wire scale 1 and 871 s at wire scale 2 on a shared machine, where the clean-clone run of 466b3cd took 538 and 528 s) and the working tree with benches/tap_loads.sp (wire scale 1), schematic.

## Whole loads against first gates in the present decks

The comparison was repeated with the tuning decks of commit f67c475 at tt, wire scale 1, schematic. The band table (every band at codes 0 and 255, fast half at 2.1 ps, slow half at 3.0 ps, kit driver on band bits 0 to 3, BUFx2 on bits 4 and 5, default options) was run once with benches/tap_loads.sp and once with those lines replaced by the whole divider, DCO counter and clock buffer with 50 fF on the buffer's output, as at commit 25680b1. Both tables were timed from one start-up run with the first gates, and no run needed a second attempt. A band's mean fine step is (f255 - f0) / 255 over the mean of f0 and f255.

| Figure | Whole loads | First gates | Change |
|---|---|---|---|
| largest change of a band's frequency at code 0 | | | 0.023% (band 10) |
| largest change of a band's frequency at code 255 | | | 0.063% (band 1) |
| largest change of a band's fine share (relative) | | | 0.099% (band 3, code 255) |
| largest change of a band's mean fine step | | | 0.69% (band 1) |
| the same over bands 19 to 28 (4.0 to 5.0 GHz at mid code) | | | 0.21% (band 19) |
| f_low | 2.1945 GHz | 2.1945 GHz | 0.0004% |
| f_high | 9.6007 GHz | 9.6029 GHz | 0.023% |
| fine_share | 42.11% | 42.10% | 0.03% |
| ngspice CPU of the band table | 438 s | 159 s | |

Every band's frequency and share moves by less than 0.1%, and f_low, f_high and fine_share by less than 0.03%. The table's fine step moves by more than 0.2% in a few bands, with no common sign (its mean change over bands 19 to 28 is 0.026%). The table reads each frequency from the last whole period of its window, and that reading alone moves the step as much. The first-gate code-0 decks run again with the windows of the whole-load table, whose edges differ by less than 1 ps, moved band 10 by 0.025% at code 0 and its fine step by 0.27%.

Bands 0, 1, 2, 3, 10, 19 and 28 were therefore also run with both loads at codes 0 and 255 in windows of 40 periods, each frequency taken as the mean over the window's whole periods, the decks otherwise those of the table. There no frequency moves by more than 0.0016%, and the fine step moves by at most 0.024% (band 0) and 0.006% in bands 10 to 28. The whole loads and the first gates give the same fine step to well within 0.2%.

Note that the 40-period runs also exposed a start-up effect that the table carries for both loads. With band 63 held for 24 ns instead of 6 ns before the first band step, band 0 read 8.7453 GHz instead of 8.7850 GHz at code 0 (0.45% lower) and 9.6300 GHz instead of 9.6029 GHz at code 255 (0.28% higher), and bands 1 to 7 moved by 0.03% to 0.22%. Band 63's own period is settled by 6 ns, so some slower state that only the fast bands see is still settling at the table's first band step. Band 0's mean fine step reads 0.0349% in the table and 0.0378% after the longer hold. Bands 19 and 28 in the 40-period runs were within 0.03% of the table at both codes. This was not corrected (note: Fast bands of the band table read before the ring has settled).

| Run (scratch runs of the tap-load comparison) | Loads | ngspice CPU |
|---|---|---|
| timing, first 3 ns of the fast half's code-255 deck | whole, first gates | 10.6 s, 3.5 s |
| prepare, kit driver and start-up | first gates | 17.7 s |
| bands_whole, band table | whole | 437.8 s (106.5 to 114.6 s a run) |
| bands_first, band table | first gates | 159.1 s (37.3 to 41.3 s a run) |
| bands_first_timed_whole, code-0 halves with the whole-load windows | first gates | 79.7 s |
| long_whole, 40-period windows at codes 0 and 255 | whole | 601.7 s |
| long_first, 40-period windows at codes 0 and 255 | first gates | 227.9 s |
| settle_probe, fast bands 0 to 7 after a 24 ns and a 6 ns start | first gates | 43.2 s (code 255), 47.8 s and 21.6 s (code 0) |

All runs are schematic. Their CPU is each ngspice process's own user and system time, and the 6 ns start-up run reproduced the first-gate table's code-0 figures exactly.

## Kit driver on the band and fine bits

The band and fine bits that step in a tuning deck were also driven by the kit driver (a ramp of the kit buffer's own edge through its output resistance, 8.17 ps and 4266 ohm at tt) in place of a BUFx2 each. The band table then failed its own check: band 0 at code 255 read 10.665 GHz in the sweep against 9.604 GHz after start-up. After the step from band 63 to band 0 the ring's period fell to 93.8 ps about 0.9 ns after the step and only came back to its settled 104 ps about 1 ns later, while the band windows allow 1.05 ns at most (the slow corner's BUFx2 settling of bit 5). The band-bit settling of the schedule would have to be taken from the driver's resistance and the switch gates' load before the kit driver can stand in here, so the tuning decks kept their BUFx2 drivers then. Band bits 0 to 3 now take the kit driver with settling times of its own, and bits 4 and 5 keep their BUFx2 (see the note on the tuning decks within the CI budget, which also compares the two drivers at tt).

Run: dco bench at tt, wire scale 1, working tree with the kit driver (schematic), stopped by the band 0 check.

## Power bench codes

The power bench takes its codes from the probe (bands 0 and 63 at code 255) and three runs of its own: eleven bands around the probe's linear estimate at code 255 and at code 0, then the band picked as the dco bench picks it and one run at the code interpolated in period, from which the code is corrected once. Its whole-top deck starts with the 2 ps cap, which ran it through at tt, where 3 ps had stopped it.

| Figure at tt | Code search of the dco bench (466b3cd) | Probe and three runs |
|---|---|---|
| band, fine | | 18, 87 |
| tap | 4.985 GHz | 4.9796 GHz |
| total_mw | 5.96 | 5.955 |
| ngspice CPU | 881 s | 577 s |

The whole-top deck alone takes 495 s of the 577 s, so the bench stays above its 400 s aim until that deck is made cheaper, which was not done.

Runs: power bench at tt, working tree, schematic; the earlier figures are those of the clean-clone sign-off run of 466b3cd.
