# Settling run at tt stopping with the DTC reference and the unit cells

With the DTC's switched-capacitor reference and the fine DAC's unit cells in the deck, the tt settling run stopped with the time step too small under the first solver sets. At wire scale 1 it stopped at 341 ns under the 3 ps cap (on the stand-in DCO's flow node, after 315 CPU-s). At wire scale 2 it stopped under the 3, 2 and 1.5 ps caps (456, 41 and 199 CPU-s) and at 121 ns under `chgtol=1e-16` at 3 ps, on the supply's branch. The four failed attempts cost about 18 CPU-minutes before the run was stopped.

The same decks ran through under the slow corner's settling set, `chgtol=1e-15` at the 3 ps cap, in 518 and 511 CPU-s at the two wire scales. The tt settling run and its start run now begin under that set and fall back to the 3 ps sets with `chgtol=1e-16` and `chgtol=1e-17 trtol=1`. As at slow, the failure points move with any change to the deck.

Runs: loop bench at tt at both wire scales (b1_tt, schematic, stopped by hand after the failures), and the two settling decks of that run under the slow corner's set (scratch, schematic).
