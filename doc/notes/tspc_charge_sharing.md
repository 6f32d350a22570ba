# Charge sharing in the first TSPC 2/3 cell

In the first version of tspc_div23 the state flop had its modulus device above the p device in the stage 1 pull-down, and every output stage had its data device above the clock device. After the second release in the 5 GHz divider deck at tt, cell 3 fell on its first clock edge and rose again 150 ps later without a clock, so the interval counts came out as 8.7, 13.2 and 7.2 tap periods. Two faults combined. The held output of cell 3 shared charge with the node between its output-stage devices at every falling clock and sat at 0.63 V instead of 0.70 V. On the clock edge the modulus input rose, and the node between the modulus and p devices, left at 0.53 V with p low, lifted xa from 0 to 0.26 V, which slowly discharged ya and set the output again.

The p device now sits above the modulus device, so that node is cut off from xa whenever p is low, and every output stage has its clock device on top, so a held output never sees the stack node. The same output stage is used in div_release and dco_counter. Runs: the blocks bench divider deck at tt (5 GHz and 8.4 GHz) before and after, schematic, with cell 3 probed.
