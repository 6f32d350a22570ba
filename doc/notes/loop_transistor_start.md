# Starting the loop deck with a transistor divider

With the divider as transistors (spice/divider.sp) and everything else as stand-ins, two versions of the loop deck did not run.

The first solved an operating point, as the all-stand-in deck had. Every node of the DCO table deck came out NaN before the first step, because the TSPC cells' dynamic nodes have no DC solution. Every loop deck now starts with `uic` from zero volts with the supply ramped over 100 ps, and a transistor DCO gets an unequal start on two ring nodes through `.ic`.

The second stopped at 3.01 ns, the first falling reference edge, with the time step too small at the input of the kit buffer on p3. Feeding each buffer through 100 ohm (times res_scale), delaying the logic's outputs by 40 ps in the co-simulation wrapper (about a flip-flop's clock to output), a 10 ps adc_bridge delay, a voltage follower between bridge and buffer, `method=gear`, `abstol=1e-9` and `gmin=1e-10` each still stopped at a reference crossing (1.01 to 11.01 ns). With the buffer's input tied to an ideal 0 V source the step collapsed at the buffer's own gate node instead, so the cause is the BUFx2 with its input low (see Kit buffer convergence in the loop bench), not the bridge. `xmu=0.3`, which damps the trapezoidal steps, ran the first 30 ns without trouble but stopped the same way at 137 ns of the loop (tt) and at 5.01 ns (wire_scale 2). The option set of the DTC bench (`method=gear maxord=2 reltol=1e-4 chgtol=1e-19 trtol=1`) took both runs through the 80 ns start and into the loop with no failure, at about 10 minutes per 80 ns on the fast ngspice build, so a 240 ns check was stopped by the bench's 30-minute limit before it ended. The loop decks keep `xmu=0.3` while every block is a stand-in (no buffer is then fed) and use the gear set once a transistor block is, with the 100 ohm feed and the 40 ps delay in both. Scratch decks in the loop run folder and loop bench runs with the divider as transistors, tt.
