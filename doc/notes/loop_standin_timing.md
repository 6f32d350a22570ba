# Timing resolution of the stand-ins

Two first versions of the stand-ins timed their edges no better than the simulator's time step (2 ps maximum).

The divider first retimed its output with a sample-and-hold flip-flop clocked by the DCO tap. Its output edge followed the tap edge by 5.2 to 6.5 ps from cycle to cycle, so the divider periods spread by 2 ps at a fixed DCO frequency. The output now follows the tap itself while it is armed, and a slave node takes over once the tap is high. Its edge then coincides with the tap edge to 0.001 ps and the DTC delay repeats to 0.01 ps (18-cycle division at 4.562 GHz, 15 reference cycles).

The detector first sampled d - d_b on a node with a 0.2 ps time constant whose switch opened at the clk crossing. Sweeping the divider edge from 3 ps before to 3 ps after the clock edge in 0.1 ps steps gave a decision that flipped between 1.5 and 0.5 ps early and was not monotonic, because the switch opened within one time step. The detector now integrates the time by which d leads clk (`race`, cleared while both are low) and takes its sign just after clk rises. The same sweep without breakpoints flips monotonically at +0.3 ps, and the integrated lead reads the offset to within 0.2 ps. Scratch decks in the loop run folder, stand-ins only.
