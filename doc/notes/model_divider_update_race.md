# Model divider threshold moved by more than its ratio

In the first phase-domain deck the divider threshold stepped by -0.371 cycles a reference cycle at N.f = 18.25 and p = 2, where 16 + p - N.f is -0.25. The detector error then ramped by about -26 ps a compare and wrapped every fourth, as if the DTC cancelled only half the residue. The master and slave of the threshold were gated by the update clock and its complement, so during the clock's 10 ps edges both followed their inputs with a 3 ps time constant. The slave took part of the new value, the next value moved with it, and the master followed that, so the step grew in the overlap.

The master now follows only below 0.2 of the clock and the slave only above 0.8 (tanh gates 20 mV wide), which leaves about 6 ps on each edge in which neither moves. The threshold then steps by exactly -0.25 and the tt deck run by hand went from -10 ps to within 1 ps in about 35 compares. The leak resistors on both nodes went from 1e12 to 1e15 ohm, because at 1e12 the threshold, near -9.4 V, drifted by 4e-5 cycles a reference cycle, about 8 fs, which the loop tracked as a frequency error.

Runs: benches/model/loop.sp by hand from the project root with its default parameters (model).
