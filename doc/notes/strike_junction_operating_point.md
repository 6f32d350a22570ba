# Operating point of the strike decks with a junction diode

The bias strike bench places a diode for the struck drains' junction on the struck net only. With the redrawn DAC reference (eight 20 nm gates of 45000 fins) and a 192-fin diode from vss to i_unit, the strike deck's operating point failed: dynamic and true gmin stepping and then source stepping all failed, and ngspice stopped with "Transient op failed, timestep too small" before the transient began. It failed the same way with `noopiter` alone and with `gminsteps=20`, a 10 Gohm shunt on every node, KLU or a saturation current of 1e-14 A added, and the same deck without the diode converged through source stepping. The diode is reverse biased at the operating point and carries about 1e-16 A there, so it changes nothing in the circuit, but it is enough to move the solver's path.

The junction is now placed with the instance keyword `off`, which starts the diode off in the operating-point iteration, and the deck then converges through source stepping. The bench also tries the default solver options and KLU in turn when an operating point fails, and reruns a transient that stops short at 1 ps and then 0.5 ps.

Runs: strike on i_unit, pulled down, at tt, band 19 and fine code 130, with and without the diode, the options above and `off` (scratch, schematic as redrawn in the working tree).
