# DCO bench printed no carry DNL

The dco bench measured the fine code only at 0, 255 and around the target codes, so a systematic step at a major carry went unseen. The bench now prints carry_dnl_N_lsb for the step from code N to N + 1 at N = 31, 63, 95, 127, 159, 191 and 223, and carry_dnl_worst_lsb as the signed value of largest magnitude. Each is the DAC current step into the ring's fine bias over the mean LSB from code 0 to code 255. The arithmetic is in mayvane/dac.py.

A DC sweep of the code did not converge. With the bias cell in the deck, Newton failed at codes 37 to 74 on the start-up loop of the i_dtc reference, and with ideal bias currents it still failed at codes 4 to 46 with trouble at i_fine and inside the switches' OSDI devices. The codes are now held in turn for 8 ns each in a transient with the ring's supply at 0 V, the bias replaced by its measured i_fine and i_unit, and gear integration. Under trapezoidal integration the metered current alternated by about 0.3 LSB from one time point to the next. A code whose last two 1 ns means differ by more than 0.02 LSB fails the run.

Runs: DC sweeps with and without the bias cell, transients at 2 ns and 8 ns a code, trapezoidal and gear, at tt (scratch, schematic).
