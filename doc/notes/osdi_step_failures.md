# Step failures in the TSPC block decks

The block decks die at random with "timestep too small" and a step of about 1e-23 s, most often on a node of the tap buffer. Which node and which time changes with any edit to the circuit (removing any one of the 38 devices of a cell moved or removed the failure), and it is not a loss of accuracy: once the step has been cut after a failed Newton solve, no smaller step converges. Loosening or tightening abstol, reltol, trtol, itl4, gmin, rshunt, xmu, maxord, gear integration, the sparse solver, smooth tanh sources in place of PWL corners, series resistors at the buffer inputs and removing the weak keepers all failed on the 5 GHz divider deck with a 10 ps step cap. A hand-made two-inverter buffer and an ideal source in place of the kit buffer failed too, so the buffer only reports the failure.

What works is a cap on the time step with `cshunt=1e-17` (0.01 fF from every node to ground, under a tenth of the wire load). With a 5 ps cap the tt and slow decks complete, and the fast decks need 3 ps. The bench therefore tries 5, 4 and 3 ps in turn (3 and 2 ps at fast) and fails if the last run dies. The keepers were not put back: every dynamic node is clocked within 32 tap periods, and at slow with a 4 GHz tap the longest hold (counter stage 7, 8 ns) droops from 0.67 V to 0.52 V. The cap sets the bench's cost, so the decks are kept short: one release per run, the 5 GHz sweep without random ratios and three reference edges for the counter. Runs: the divider and counter decks of the blocks bench at all three corners with the settings above, schematic, scratch copies in the run folder.
