# Gate lengths the kit does not draw

Twenty-six devices of the ring, the fine DAC and the bias were drawn at l = 40n to 480n, while the kit's design rules fix the gate at exactly 20 nm (Design Rule Manual, section 3.4, rule GATE.W.1) and its model cards are fitted at 21 nm. Every device of the ring, the fine DAC and the bias's i_fine and i_unit parts is now a 20 nm gate, and a longer device is a series stack of them, one instance a gate.

A stack is not the long device it replaces. Two 20 nm gates in series carry more current than one 40 nm gate at the same fins (the ring's i_fine diode needed 640 fins where 480 gave the same 0.355 V at 2 mA, tt), and 24 gates in series carry less than one 480 nm gate (0.505 V against 0.429 V of gate drive for 1.9 uA). Every mirror was therefore refitted with stacks of the same height on both sides, and the fine cell's foot was trimmed from the ratio of fins (0.56 of the diode) to 0.52, which put the fine share back at 42.3% at band 0, code 255 (tt, against 42.3% before) with the ring 0.5 to 2% slower.

The DAC unit is a stack of eight gates of 100 fins in weak inversion (gm/id 33 /V at tt). In strong inversion the current mismatch of a stack falls with its height alone, so a unit of 3 fins would have needed 16 to 24 gates, 144 to 216 instances over the DAC, which cost 2.7 times the CPU of the old DCO deck against 1.85 times for eight gates. In weak inversion the mismatch falls with the gate area, so eight gates of 100 fins (800 minimum devices) give 2.3% a unit and 0.37 LSB at the major carry, one sigma. Four gates of 230 fins would have been cheaper still, but leave the unit only 80 mV of gate drive at slow and 125 C.

Runs: DC sweeps of PMOS and NMOS stacks of 1 to 24 gates at tt, slow, fast and slow at -40 C, and the ring, DAC and bias with a single tap load at bands 0, 19 and 63 and codes 0, 127 to 146 and 255 at tt, slow and fast (scratch).
