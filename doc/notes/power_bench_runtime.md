# Power bench CPU time

The power bench finds the codes for 5.0 GHz with the probe and three tuning runs, then runs the analog top as transistors for 13.2 ns from a uic start and averages the supply power over the two reference cycles from 5 ns to 13 ns. Reference and reset come through kit buffers. Each of the 27 static bits (band, fine, enable, divider modulus and DTC code) is held by a resistor of the kit driver's measured output resistance to the logic supply or to ground. Each of the nine logic inputs on the detector and counter outputs is a capacitor of the input capacitance of a kit buffer, which the bench measures at its corner from the charge the buffer's input takes on each edge, with a second buffer as its load. The deck runs with abstol at 100 pA and the step capped at 2 ps.

In run s4_power_tt (tt, schematic) the kit input measured 0.531 fF, and the bench read 5.971 mW at band 18 and fine 90 with the DCO at 4.9843 GHz. It took 175.6 CPU-s: 81 s for the whole-top deck, 93 s for the kit driver, probe and tuning runs and 1 s for the kit input. Before, it read 5.957 mW and took 1032 s at the same codes (clean-clone run of 21bba97, schematic). The kit input measurement leaves cshunt out, because cshunt puts 0.01 fF on every node of the buffer's extracted input network and raised its charge from 0.372 fC to 0.498 fC.

## Cost

Every deck took 500 time points a ns under the 2 ps cap, and loading the devices took 80 to 90% of the time. The cost therefore follows the Newton iterations a point and the work each one does. The runs below are all at tt (schematic), at band 18 and the fine code given, and are scratch runs unless named.

| Deck | abstol | Fine | Simulated | CPU-s | Iterations a point |
|---|---|---|---|---|---|
| tie cells and kit buffer loads | 1 pA | 90 | 6 ns | 318 | 13.3 |
| kit driver and input capacitance | 1 pA | 90 | 6 ns | 96 | 7.2 |
| kit driver and input capacitance | 1 pA | 87 | 9.2 ns | 404 | 16.4 |
| kit driver and input capacitance | 100 pA | 87 | 9.2 ns | 65 | 3.4 |
| tie cells and kit buffer loads | 100 pA | 90 | 13.2 ns | 146 | 3.5 |
| kit driver and input capacitance | 100 pA | 90 | 25.2 ns | 185 | 3.5 |
| kit driver and input capacitance | 100 pA | 87 | 25.2 ns | 169 | 3.5 |
| bench deck, run s4_power_tt_a | 100 pA | 90 | 13.2 ns | 95 | |
| bench deck, run s4_power_tt | 100 pA | 90 | 13.2 ns | 81 | |

At the default abstol the iterations a point moved with the code, and that is why the bench took anywhere from 495 to 1243 s. At 100 pA they stayed at 3.4 to 3.5 for both codes, over the whole 25.2 ns. The kit driver and input capacitance took another 35 to 45% off the deck, because they remove 27 tie cells and nine buffers along with their extracted networks. At the default abstol a 4 ps cap stopped the deck at 2.88 ns with "timestep too small" at the reference buffer's extracted gate node, so the 2 ps cap stays.

## Figure

Power of each reference cycle in mW (tt, schematic). The first column is read again from the raw file of the clean-clone run of 21bba97. The others are scratch runs.

| Cycle | tie cells and buffer loads, 1 pA, fine 90 | tie cells and buffer loads, 100 pA, fine 90 | bench deck, fine 90 | bench deck, fine 87 |
|---|---|---|---|---|
| 1 to 5 ns | 5.5766 | 5.5767 | 5.5809 | 5.5802 |
| 5 to 9 ns | 5.9692 | 5.9691 | 5.9704 | 5.9698 |
| 9 to 13 ns | 5.9610 | 5.9601 | 5.9736 | 5.9726 |
| 13 to 17 ns | 5.9523 | | 5.9732 | 5.9648 |
| 17 to 21 ns | 5.9553 | | 5.9699 | 5.9460 |
| 21 to 25 ns | 5.9574 | | 5.9545 | 5.9463 |

The higher abstol moved no cycle by more than 0.02% on the deck with tie cells. At fine 87 it moved the cycle from 5 ns from 5.9683 to 5.9698 mW on the bench deck. The kit driver and input capacitance moved single cycles after 9 ns by -0.05 to +0.35% and the mean of the two cycles from 5 ns by +0.12% (5.9720 against 5.9646 mW). The bench now reads 0.23% above its former figure.

The DCO was within 0.04% of its final frequency at 5 ns, and in every deck the cycle from 5 ns came within 0.22% of the mean of the cycles after it, inside the 0.45% by which single cycles spread. The window therefore opens at 5 ns instead of 9 ns.

The cycles do not repeat exactly. The DCO runs about 0.3% below 5.0 GHz, so the divider output slides 12 to 17 ps a cycle against the reference, and at fine 87 single cycles spread from 5.9460 to 5.9726 mW. The two cycles from 5 ns came within 0.2% of the mean of all five (5.9712 against 5.9599 mW at fine 87, 5.9720 against 5.9683 mW at fine 90). That is what the figure gives up by averaging two cycles rather than more: it can read up to about 0.2% off a longer mean.

The first run of the shorter deck (s4_power_tt_a) failed with fewer than three rising divider edges in its window, because the divider's first rising edge after the release comes only at 9.4 ns. The bench now times the divider's falling edges from 5 ns (at 7.0 and 11.0 ns) and fails unless they give a twentieth of the DCO's frequency within 1%.

The power was not summed from block decks, because the whole-top deck already meets its CPU aim.

## Earlier trials

Two cheaper forms of the deck were timed at band 18, fine 87 and tt with tie cells on the band and fine bits and the default abstol (scratch, schematic), and neither was kept.

| Deck | First 4 ns | First 10 ns |
|---|---|---|
| as the bench then wrote it | 114 s | 166 s |
| one TIEHI and one TIELO for every static bit, and each logic input loaded by a BUFx2's two inverters as devices | 34 s | stopped after 170 s, past 10 s a ns |
| those loads, the tie cells as before | | 672 s |
| those tie cells, the BUFx2 loads as before | | 270 s |

A load inverter's output carried only its 0.15 fF wire load and its second inverter, and such a node, fast and nearly unloaded, is the kind on which the tuning decks stopped at fast (see the note on the start-up deck at fast). The shared tie cells were also run over 44.5 ns at band 18 and fine 90 (run p_power_tt, schematic) and took 957 CPU-s against 1000 s with a tie cell a bit, for the same 5.959 mW.

The bench then averaged four reference cycles from 9 ns rather than eight. In the clean-clone run of 86cbe34 the eight cycles gave 5.9591 mW and the first four 5.9575 mW (tt, schematic).
