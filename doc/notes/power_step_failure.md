# Power deck stopping on a reordered netlist

The power bench's circuit moved into benches/power/power.sp. The first run deck wrote the reference and reset sources and the band and fine tie cells ahead of the .include. Flattened, it held exactly the lines of the earlier deck (same elements, values and options), only in another order. At tt it stopped at 13.2 ns of 44.5 ns with the time step too small (3.75e-24 s) on node xtie_band0.n_m0_g, inside a tie cell's extracted network, where the earlier order ran through under the same 3 ps cap. The bench then retried under a 2 ps cap, which crawled at steps of about 4 fs from 12.2 ns and was stopped after 25 CPU minutes (run after_power_tt, schematic). This is the failure described in the note on step failures in the TSPC block decks. Its place moves with any change to the deck, here with the order of the elements alone.

The run deck now includes the circuit first and writes the sources and static bits after it. That order runs through under the 3 ps cap (run after_power_tt2, schematic). Because the solver takes another path, the figures are not bit for bit those of the earlier order. The DCO ran at 4.9928 GHz against 4.9935 GHz and the analog power was 5.050 mW against 5.051 mW (run before_power_tt at commit 7d3acbc, schematic).

The bench tries caps of 2 and 1.5 ps in turn through `spice.run_stepped`, the second only after the first stopped with "timestep too small". A run that crawls, as the 2 ps attempt above did, does not stop and is not caught by that retry.
