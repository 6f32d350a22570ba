# Operating point of the DCO under the OSDI model

A DAC unit was first a stack of 16 series PMOS of 3 fins at minimum length, which meets the 20 mV per minimum device rule with the least gate area. With the kit's BSIM-CMG through OSDI, the operating point of a three-device stack converged without any warning to a node at -7678 V and 100 A in the supply, and DC sweeps of 2- to 16-device stacks did the same at random points. The DAC units are now single devices of 3 fins at l=480n (the gate area of 72 minimum devices), so the DCO holds no stack deeper than two. The 16-device DAC also cost about 25% of the DCO bench's transient time.

The whole bias and DCO then still failed its operating point now and then ("Transient solution failed", every node nan): one deck at fast with no options, two of 49 decks at fast with a 1 Tohm shunt on every node. `.option noopiter` passed every deck tried, a 10 Gohm shunt did too but made later transients stall (see the note on fine-code steps). The DCO bench uses `noopiter`, falls back to the default and then to a 10 Gohm shunt, and checks its operating-point start against a run from zero supply (band 0 at fine 255 within 1%).

Runs: stacks of 1 to 16 PMOS at tt, `.op` and `.dc`, with and without `rshunt` and `gminsteps`; the 49 decks of a DCO bench pass at all corners, operating point only, with no option, `noopiter`, `gmin=1e-15`, `gminsteps=0` and 1 Tohm, 10 Gohm and 1 Gohm shunts (scratch).
