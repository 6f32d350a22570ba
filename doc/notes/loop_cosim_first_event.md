# Logic never reset when reset ends before the first reference edge

With the reset released at 0.5 ns, before the first reference edge at 1 ns, every output of the co-simulated logic stayed unknown (the bridges show an unknown as 0), so the DTC sat at code 0, p at 0 and the divider was never held in reset. d_cosim hands its inputs to Icarus from the first input event on, and Icarus saw rst_n rise without ever seeing it low, so the asynchronous reset never acted. With the release at 3 ns the logic started normally.

The loop decks release reset at 2 ns, after the first reference edge. Runs: the settling start deck of the loop bench at tt with the release at 0.5 ns and at 3 ns (scratch), logic outputs probed.
