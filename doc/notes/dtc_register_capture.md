# DTC register lost its upper bits

The first pulsed-latch register had one-fin hold inverters in every bit and a capture pulse from three inverters at l=40n, about 30 ps wide at tt. The hold inverters of bits 6 and 7 drive gate drivers of 6 and 10 fins, and they had not switched when the pulse ended, so the keepers pulled the latches back to their old state. Bit 7 never set and code 128 gave the delay of code 0 (34 ps against 257 ps). The hold inverters of bits 6 and 7 now have 2 and 3 fins, and the pulse comes from three inverters at l=60n (about 45 ps). Every bit then captures at tt, slow and fast.

Runs: codes 0, 1, 2, 3, 127, 128, 255 at tt through the bench deck, before and after the change (scratch, schematic).
