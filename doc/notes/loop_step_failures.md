# Loop bench transistor decks stopping at fast

At the fast corner the loop bench's DTC table deck (the DTC, detector and bias, eight code buffers) stopped at 13.4 ns with the time step too small at node ref, under the options that ran at tt and slow (`abstol=1e-10 cshunt=1e-17`, 3 ps cap). A 2 ps cap, `chgtol=1e-17 trtol=1` added to the same options, and the dtc bench's own options each ran the deck through, at about the same CPU time. The single-code DCO decks at fast also stopped now and then.

As in the blocks bench, the failure point moves with any change to the deck. Every loop bench deck that holds a transistor block therefore runs with a 3 ps cap, then a 2 ps cap, then a 1.5 ps cap, then `chgtol=1e-17 trtol=1` added at 3 ps, each tried only after the one before stopped with "timestep too small", and the bench fails if the last stops too. The fast corner starts at the 2 ps cap, which ran its DCO decks in about 34 s where the added options took 124 s. At fast the settling run stopped at 65 ns and the transistor run at 21 ns with the 2 ps cap. The first 150 ns of the settling run cost 3.05 CPU-s a simulated ns with the 1.5 ps cap and 3.3 with the added options (1.3 at tt), and the first 26 ns of the transistor run 19.7 CPU-s a ns with the 1.5 ps cap, where the added options had not finished the run after 30 minutes. In a clean-clone sign-off run the fast settling run also stopped with the 1.5 ps cap, at 175 ns on the branch of the stand-in divider's output source, and ran with the added options. Those failed attempts cost about 20 CPU minutes and set the whole run's wall time, so at fast the settling run starts with the added options and the transistor run with the 1.5 ps cap. With the kit driver in place of the BUFx2 cells both still need those sets (see Solver sets for the loop bench at fast with the kit driver).

Runs: the DTC table deck at fast with four option sets, a DCO fit deck at fast with five, the first 150 ns of the fast settling run with four, and the fast transistor run with the 1.5 ps cap and with the added options (scratch, schematic).
