# Kit buffer convergence in the loop bench

The first DTC table deck of the loop bench drove the eight code bits through BUFx2_ASAP7_75t_R from PWL sources that start low. Its operating point failed (dynamic gmin, true gmin and source stepping all failed) and the transient then crawled at steps of about 20 fs. A single BUFx2 with its input held low shows the same: with the default `abstol` of 1 pA its operating point fails, and 5 ns of transient take 1105 rejected steps and 4.5 s, against none and 0.09 s with its input high. A two-transistor inverter built from the same models, in either source and drain order, has no such trouble, so the cause lies in the cell's extracted network at the default current tolerance.

Every loop bench deck now sets `.options abstol=1e-10`. With it the single buffer runs 5 ns with no rejected step in 0.39 s, and the DTC table deck (eight buffers, two tie cells, the stand-in DTC and detector) runs 26 ns in 7 s with a clean operating point. `xmu=0.3` also helped (20 rejected steps), while `method=gear`, `reltol=1e-4` and `vntol=1e-5` did not. Scratch runs in the loop run folder, stock models at tt.

The same buffer later stopped loop decks at co-simulation events, which `abstol` alone did not cure; see Starting the loop deck with a transistor divider for the options the decks set now.
