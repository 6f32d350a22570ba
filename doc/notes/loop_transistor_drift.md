# Ring slower in the transistor run than in its start runs

In the loop bench's transistor run the detector error climbs while the fine code dithers around the preset: about 2.5 ps a cycle at slow (-3.19 to +21.81 ps over ten cycles) and about 0.7 ps a cycle at tt (loop runs of this revision, schematic). That is the ring running about 0.06% and 0.02% slower than the start runs measured with the whole code held, or about 1.9 and 0.5 fine codes. The counts and every correction are right, and the climb is the same with the first and the redesigned fine bias and DAC, so it is not the bias filter's settling that an earlier reading suspected.

The start run holds one code, while the transistor run dithers between two and switches the DTC and the divider's ratio every cycle. Switching glitches of the fine DAC (at slow the dither moves bits 0 to 2 between 123 and 124) are the first candidate, and a start run that dithers as the transistor run does would separate them from the rest. The cause is not isolated yet, and the tracking gains cannot take up the drift in ten cycles, so the transistor run's error at slow ends far from zero although lock_sign is met.
