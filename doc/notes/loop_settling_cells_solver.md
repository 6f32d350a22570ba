# Settling runs at tt and slow stopping with the DTC reference and the unit cells

With the DTC's switched-capacitor reference and the fine DAC's unit cells in the deck, the tt settling run stopped with the time step too small under the first solver sets. At wire scale 1 it stopped at 341 ns under the 3 ps cap (on the stand-in DCO's flow node, after 315 CPU-s). At wire scale 2 it stopped under the 3, 2 and 1.5 ps caps (456, 41 and 199 CPU-s) and at 121 ns under `chgtol=1e-16` at 3 ps, on the supply's branch. The failed attempts cost about 18 CPU-minutes before the run was stopped. The same decks ran through under the slow corner's settling set, `chgtol=1e-15` at the 3 ps cap, in 518 and 511 CPU-s, so the tt settling run and its start run now begin under that set.

The slow settling run, from gear 2 with the same blocks, then stopped under `chgtol=1e-15` at 3 ps (234 CPU-s) and under the 3, 2 and 1.5 ps caps (334, 766 and 35 CPU-s, 1369 CPU-s with the first), and ran through under `chgtol=1e-16` at 3 ps, the set its start run already used. The slow settling run now starts under that set and falls back to the first sets. A corner's own set is never a fallback of another corner's run. As before, the failure points move with any change to the deck.

Runs: loop bench at tt at both wire scales (b1_tt, schematic, stopped by hand after the failures), the two tt settling decks of that run under `chgtol=1e-15` (scratch, schematic), and the loop bench at slow (c_slow, schematic).
