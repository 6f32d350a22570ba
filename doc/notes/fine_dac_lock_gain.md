# Loop gain in lock set by a carry of the binary fine DAC

The loop filter's proportional term and the dither of its six fraction bits reached the DCO through the 8-bit binary fine code. In lock the dithered code moved between two adjacent codes, so the loop gain was the DAC's local step there. The systematic carry DNL is within 0.01 LSB at every corner, but the random DNL at the MSB carry is 0.37 LSB (one sigma, from the unit's gate area and gm/id), and a loop locked across that carry ran its bandwidth up to a third off.

Eight unit cells of bit 0's unit, thermometer coded, now sit beside the binary code, and the filter holds the binary code still while the integrator stays within two codes of it, so the cells carry the proportional term, the dither and the integrator's residue. The loop gain is a cell's step, measured within 0.9993 to 1.0001 LSB at tt, slow and fast (the step farthest from one LSB), with a random error of 2.3% a cell. The binary code still steps after a drift of about two codes, and that step moves the phase by the DNL of the carries it crosses: a 0.37 code error there gave a largest error of 5.3 to 7.0 ps against 1.75 ps of limit cycle in the behavioural plant, with no loss.

Runs: the dco bench at tt, slow and fast (dco_tt, dco_slow, dco_fast, schematic), a scratch carries deck at each corner with the bias currents of the bias bench, and the Icarus cases of tests/test_rtl_filter.py and tests/test_rtl_lock.py.
