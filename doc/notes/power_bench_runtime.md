# Power bench CPU time

The power bench's whole-top deck (benches/power/power.sp, 44.5 ns at tt under a 2 ps cap) took 495 of the bench's 577 CPU-s. It carries 27 tie cells and 11 BUFx2, each with its extracted network. Two cheaper forms of the deck were timed at band 18, fine 87 and tt (scratch, schematic), and neither is kept.

| Deck | First 4 ns | First 10 ns |
|---|---|---|
| as the bench writes it | 114 s | 166 s |
| one TIEHI and one TIELO for every static bit, and each logic input loaded by a BUFx2's two inverters as devices | 34 s | stopped after 170 s, past 10 s a ns |
| those loads, the tie cells as before | | 672 s |
| those tie cells, the BUFx2 loads as before | | 270 s |

The reference and reset start switching the divider, counter, DTC and detector 3 ns into the run. Until then the shared tie cells and device loads ran the deck 3.4 times faster, but after it each point took about three times longer than before. A load inverter's output carried only its 0.15 fF wire load and its second inverter, and such a node, fast and nearly unloaded, is the kind on which the tuning decks stopped at fast (see the note on the start-up deck at fast). The shared tie cells gave no clear gain either. The 10 ns runs shared the machine with other benches, so their times compare only roughly.

The bench now takes its codes through the kit driver on band bits 0 to 3, as the dco bench does. Its probe and three tuning runs then took 82 CPU-s at tt (run t_power_tt, schematic), against the 82 s that the earlier note on first-gate loads gives, so the tuning was already cheap and the whole-top deck sets the bench's time. That deck took 1000 CPU-s at band 18 and fine 90 in the same run, where it took 495 s at fine 87 before, for 5.959 mW against 5.955 mW. Its cost moves with the code that the tuning picks, as its step failures move with the order of its lines (see the note on the power deck stopping on a reordered netlist). The power bench stays far above its 300 s aim at tt. A load that stands for a logic input by its gate capacitance alone would be the next trial.

The shared tie cells were then tried on the whole 44.5 ns at band 18 and fine 90 (run p_power_tt, schematic, with the loop bench beside it): the deck took 957 CPU-s against 1000 s with a tie cell a bit, for the same 5.959 mW, so the deck keeps a tie cell a bit.

## Four reference cycles

In the clean-clone .ci/run of commit 86cbe34 the whole-top deck took 1243 s of ngspice analysis time, which on CI's slower cores would come near the bench's 30-minute limit. Its eight reference cycles gave 5.9616, 5.9535, 5.9563, 5.9585, 5.9649, 5.9626, 5.9609 and 5.9545 mW (tt, schematic, read again from that run's raw file): 5.9591 mW over all eight and 5.9575 mW over the first four. With the ratio at exactly 20 each reference cycle repeats, so the bench now averages four cycles and stops 16 ns earlier.
