# Phase hit taken as a frequency error after the start's own climb

The phase-hit ladder integrates at a gear's own Ki when a climb repeats the sign of the last one within 256 cycles of its return. The model's tracking start pulls in 10 ps and climbs near edge 40, before lock is declared near edge 133, so a 200 ps hit of that sign at edge 200 was taken as a frequency error: the integrator ran away, the phase overshot to -184 ps at tt and came back within 5 ps only after 800 to 844 ns, against 404 to 432 ns for the same hits at edge 400 (runs tt_4, slow_4 and fast_4, model). In the lock testbench a forced run of 24 decisions before the first lock, followed by a 200 ps hit of its sign after the lock, took 812 and 824 ns, against 388 and 416 ns with the other sign.

A declared lock has passed a 64-cycle count with no climb in it, so the ladder now forgets its last climb when lock is declared. The same cases took 388 and 416 ns with either sign. The frequency-error cases of the lock testbench are unchanged: steps of +/-0.1% are taken up without a loss, since their climbs come after the lock, and a frequency error present before the first lock keeps the ladder climbing and so withholds the lock that would clear it.

Runs: lock testbench (Icarus, behavioural DCO), before and after the change.
