# Operating point of the DCO under the OSDI model

A DAC unit was first a stack of 16 series PMOS of 3 fins at minimum length, which meets the 20 mV per minimum device rule with the least gate area. With the kit's BSIM-CMG through OSDI, the operating point of a three-device stack converged without any warning to a node at -7678 V and 100 A in the supply, and DC sweeps of 2- to 16-device stacks did the same at random points. The DAC units are now single devices of 3 fins at l=480n (the gate area of 72 minimum devices), so the DCO holds no stack deeper than two. The 16-device DAC also cost about 25% of the DCO bench's transient time.

The whole bias and DCO then still failed its operating point at fast ("Transient solution failed", every node nan) in two of 49 decks with a 1 Tohm shunt, and in others with none. A 10 Gohm shunt on every node (`.option rshunt=1e10`, 70 pA at 0.7 V) passed all 49 decks of the three corners and both wire scales, so the DCO bench uses it and falls back to 1 Gohm and then to 1 Tohm with `noopiter`. The bench also checks the operating-point start against a run from zero supply (band 0 at fine 255 within 1%).

Runs: stacks of 1 to 16 PMOS at tt, `.op` and `.dc`, with and without `rshunt` and `gminsteps`; the 49 decks of a DCO bench pass at all corners, operating point only, with 1 Tohm, 10 Gohm and 1 Gohm shunts (scratch).
