# Transistor start runs at a different step cap from the transistor run

At fast the transistor run of the loop bench drifted from -8.4 ps at its first compare to -20.0 ps ten cycles later, with every decision 1 (loop run at fast, schematic). The start runs had found the ring 0.031% slower than its fit at codes 145 and 146 and set the preset at 146.31, and the first compare at -3 ps. They ran with the 2 ps cap, which the fast corner starts from, while the transistor run starts at the 1.5 ps cap. At the 1.5 ps cap the ring ran at 219.12 ps a period at code 146, about 0.026% faster than 4.5625 GHz, which is the 1.2 ps a cycle that the error lost. A 2 ps step is about 1% of the ring's period, and the truncation moves the frequency by that much. Tracking cannot take up 0.8 of a code in ten cycles, so the loop never reached a sign change.

The start runs now run with the transistor run's solver set, so the frequency that sets the preset is the one that the transistor run will have. If the transistor run itself falls back to another set after a step failure, the start runs no longer match it, which the transistor run's first compare shows against the -3 ps aimed at.
