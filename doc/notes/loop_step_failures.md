# Loop bench transistor decks stopping at fast

At the fast corner the loop bench's DTC table deck (the DTC, detector and bias, eight code buffers) stopped at 13.4 ns with the time step too small at node ref, under the options that ran at tt and slow (`abstol=1e-10 cshunt=1e-17`, 3 ps cap). A 2 ps cap, `chgtol=1e-17 trtol=1` added to the same options, and the dtc bench's own options each ran the deck through, at about the same CPU time. The single-code DCO decks at fast also stopped now and then.

As in the blocks bench, the failure point moves with any change to the deck, so every loop bench deck that holds a transistor block is repeated once with `chgtol=1e-17 trtol=1` added when it stops with "timestep too small", and the bench fails if the repeat stops too. The added options are not the first choice, because they cost about four times as much on the DCO decks at tt (18.9 against 4.6 CPU-s a simulated ns).

Runs: the DTC table deck at fast with four option sets, and the DCO fit decks at fast (scratch, schematic).
