# DCO bench still loads the tap with three BUFx2

The dco bench hangs three BUFx2 inputs on the tap, while in pll_analog the tap drives the first TSPC cell of the divider, the first stage of the DCO counter and the clock buffer's input. A deck was built with those three blocks on the tap as pll_analog wires them: the clock buffer into 50 fF, all three on the logic supply so that vsup still carries only the bias and the DCO, the counter's ref and the divider's p and rel tied low with the kit's tie cell, and div_rst tied high, since a static rel can never release the divider.

With these loads the operating point of the band sweeps failed at tt under each of the bench's option sets (noopiter, none, a 10 Gohm node shunt), with ngspice reporting trouble at the tie cell's internal gate. A 100 Mohm shunt passed three of the four sweeps, slowly, and failed the fourth (code 0, slow half of the bands). The same sweep with the loads removed also failed, while three BUFx2 and the new DAC passed, so the failure follows the load on the tap and not the DAC. Starting each sweep from zero supply avoids the operating point, but the first sweep had not finished after 5.5 CPU minutes (about 22 ns of simulated time), against 163 CPU seconds for a whole tt bench with the BUFx2 loads, so the real loads were taken back out of the bench. A from-zero retry was also tried as a fallback after noopiter at the longer step, and took over 5 CPU minutes on one sweep at fast with the BUFx2 loads, where noopiter at the standard step passes, so it was not kept in the bench.

The tap load is still open. The next steps are to find the node that defeats the operating point (the divider's dynamic nodes are the first suspects, as they float with rel static) and to give it a defined level, or to start the sweeps from a saved operating point of the start-up run.

Runs: the dco bench at tt with the real loads, stopped in the first sweep (build/h/dco_tt_taploads), the dco bench at fast with the from-zero run second, stopped in its second sweep (build/h/dco_fast_zerofirst), and the failing sweep deck at tt by hand with each option set, with and without the loads and with the old DAC (scratch, schematic).
