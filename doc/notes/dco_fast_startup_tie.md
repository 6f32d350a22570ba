# DCO start-up deck stopping at fast with the tap on first gates

With the tap loaded by first gates (benches/tap_loads.sp), the dco bench's start-up deck at fast stopped with the time step too small at the TIEHI cell's internal gate node (xhigh.n_m0_g) under every option set of the tuning decks: 1.0 to 5.0 ns into the run with the default set, gear, and gear with cshunt at the 2 ps cap. At wire scale 2 the last set ran through at a 1.5 ps cap (28 CPU-s), but at wire scale 1 it also stopped there, at 1.02 ns, so no 1.5 ps attempt was added (dco bench at fast, working tree after the first-gate loads were merged, schematic). The whole-block loads of commit 466b3cd ran the same deck through at its first attempt.

The tie cell is not the cause. Trials on the same deck at fast, wire scale 1 (scratch, schematic): rshunt=1e12, KLU, and cshunt=1e-16 with abstol=1e-10 each stopped at the same gate between 1.0 and 3.8 ns. With both tie cells replaced by resistors to the rails (1 kohm or 10 ohm) the trouble moved to node high itself, which holds the bias enable and the eight fine bits, at 3.3 ns (10 ohm) or 10.9 ns (1 kohm, 2 ps and 1.5 ps caps alike). With the tap loads removed the deck stopped after the band step at 11.7 ns. A 1 fF load on the tap loads' `*_next` nets let the deck run under the default set.

## Fix

The tuning decks keep a 1 ps maximum step as their last fallback (`tuning.FALLBACK_STEP`), after the three option sets at the standard step. At fast, wire scale 1, the start-up deck ran through at 1 ps in 40 CPU-s.

Once the band bits 0 to 3 were moved to the kit driver (see the note on the dco bench's CPU budget), every tuning deck at fast stopped under all three sets at 2 ps, each within 2 ns of the supply coming up, at xhigh.n_m0_s or xhigh.n_m0_g, and ran at 1 ps (run t_dco_fast_1, schematic). The fast corner is therefore listed in `tuning.FINE_FIRST` and tries the 1 ps step first, so it pays for no attempt known to fail. The other corners keep the standard step first, which ran every deck at tt and slow.
