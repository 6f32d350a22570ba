# DCO start-up deck stopping at fast with the tap on first gates

With the tap loaded by first gates (benches/tap_loads.sp), the dco bench's start-up deck at fast stopped with the time step too small at the TIEHI cell's internal gate node (xhigh.n_m0_g) under every option set of the tuning decks: 1.0 to 5.0 ns into the run with the default set, gear, and gear with cshunt at the 2 ps cap. At wire scale 2 the last set ran through at a 1.5 ps cap (28 CPU-s), but at wire scale 1 it also stopped there, at 1.02 ns, so no 1.5 ps attempt was added (dco bench at fast, working tree after the first-gate loads were merged, schematic). The whole-block loads of commit 466b3cd ran the same deck through at its first attempt.

The tie cell is not the cause. Trials on the same deck at fast, wire scale 1 (scratch, schematic): rshunt=1e12, KLU, and cshunt=1e-16 with abstol=1e-10 each stopped at the same gate between 1.0 and 3.8 ns. With both tie cells replaced by resistors to the rails (1 kohm or 10 ohm) the trouble moved to node high itself, which holds the bias enable and the eight fine bits, at 3.3 ns (10 ohm) or 10.9 ns (1 kohm, 2 ps and 1.5 ps caps alike). With the tap loads removed the deck stopped after the band step at 11.7 ns. A 1 fF load on the tap loads' `*_next` nets let the deck run under the default set.

## Fix

The real next stages drive gates of their own, which the stand-in left off. Each `*_next` net of benches/tap_loads.sp now carries the gates after it, at 0.058 fF a fin (the input charge of an lvt inverter over a full swing at tt, 0.052 fF at slow and 0.068 fF at fast):

| Net | Stands for | Gates after it | Load |
|---|---|---|---|
| div_next | fo1 of the divider | cell 2's clock gates and cell 1's own mp1, mp8, mn1, mn9 (14 p, 13 n fins) | 1.57 fF |
| cnt_next | s2 of the DCO counter | stage 3's clock gates, stage 2's own mp5 and mn6, the count0 sampler's mp37 and mn45 (8 p, 9 n) | 0.99 fF |
| buf_next | n2 of the clock buffer | the third inverter (18 p, 18 n) | 2.09 fF |

With them the start-up deck at fast, wire scale 1, ran through at the standard 2 ps step under the default set in 27.7 CPU-s, where the same deck without them stopped at 1.04 ns. The fast corner therefore starts every deck with the default set at the step of `tuning.band_step` or the standard step, as the other corners do, and the 1 ps step stays as the last attempt (`tuning.FALLBACK_STEP`).

The tap reaches the ring only through the tap inverter's gate on n2, so the loads hardly move it. At tt the start-up deck read band 63 unchanged to six digits and band 0 at 9.61792 against 9.61794 GHz, and the fast half of the band table, run at the same 2.1 ps step, moved by a median of 0.000% and at most 0.04% (band 1, code 0) between t_dco_tt_1 and s4x_dco_tt_1. At fast, both at 1 ps, band 0 read 14.24913 against 14.24909 GHz.

Runs: start-up decks of t_dco_tt_1 and t_dco_fast_1b rerun with and without the next gates (scratch, schematic); dco bench runs t_dco_tt_1 and s4x_dco_tt_1 (schematic).
