# Operating point of the DCO under the OSDI model

A DAC unit was first a stack of 16 series PMOS of 3 fins at minimum length, which meets the 20 mV per minimum device rule with the least gate area. With the kit's BSIM-CMG through OSDI, the operating point of a three-device stack converged without any warning to a node at -7678 V and 100 A in the supply, and DC sweeps of 2- to 16-device stacks did the same at random points. The DAC units then became single devices of 3 fins at l=480n, which the kit does not draw.

The kit draws one gate length, so the units are stacks again: eight 20 nm gates of 100 fins each, and two-gate stacks for the fine cell's starving devices and bias mirrors. With these the operating point failed outright ("Transient op failed, timestep too small" after gmin and source stepping, singular matrix at an internal or thermal node of a random device) in every deck of the dco, power and model benches that starts from one: the DCO probe and band sweeps with `noopiter`, the default and a 10 Gohm node shunt, and with `klu`, `gminsteps=50`, `srcsteps=50`, `gmin=1e-10`, gear and `.nodeset` on the stack nodes. Only a 100 Mohm shunt on every node passed, which leaks about 7 nA from every dynamic node of the divider and counter. The bias start-up with en low and the .op of the dtc_noise deck failed the same way. In the .noise deck the eight-gate stack alone was enough: one 45000-fin gate converged, two in series did, four did not.

The fix avoids the operating point rather than forcing it:

- Every DCO tuning deck (mayvane/tuning.py) ramps the supply from zero in 200 ps and starts with uic, as the loop decks already did. The first window settles for 6 ns, by which the period is within 0.005% of its final value at tt (scratch run from zero at band 19, fine 130), and later windows settle as before.
- The bias bench's start-up brings the supply up with en low from zero and raises en 20 ns later.
- The decks that load the bias without the fine DAC (the dtc benches and the model's DTC decks) stand in for its reference diode with one 5600-fin gate, which holds the gate line at the DAC's 0.50 V (tt) with the bias sink's 0.8 mA and converges in the .noise decks.
- The carries deck, with the ring's supply at 0 V and the bias as ideal currents, converges under `noopiter` and is unchanged.

Runs: the dco, power and model benches at tt and the bias bench and dtc_noise deck at tt, slow and fast, before and after the change, with the option sets above tried by hand on the failing run decks (scratch).
