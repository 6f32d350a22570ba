# DCO faster in the whole deck than in its own fit

At tt the first transistor run was preset to the settling run's mean fine code (151.06 at band 23) and its detector error fell by about 4.5 ps a cycle, from -3 ps to -48 ps in ten cycles. The ring ran about 0.11% faster in the whole transistor deck than the single-code runs that fitted the stand-in DCO, which hold the same ring with the same tap loads but with the codes on tie cells and nothing else switching. A start run of the whole deck, with the fine code held at 151 during the preset, measured it 0.139% above the fit, about four codes. A single-code run at the same code with `chgtol=1e-17 trtol=1` added to the options gave a frequency 0.24% above the same fit, so at a 3 ps step cap the ring's frequency moves by a few tenths of a percent with the time points that the rest of a deck adds. The cause within the solver was not isolated.

The transistor run now takes its frequency from its own deck. A start run holds the preset code until the first compare, its DCO frequency over the 7 ns before that compare is compared with the fitted line, and the preset is moved by the difference in codes (151.31 to 147.26 at tt). When the whole code changes, the start run is repeated, so the phase step of the reference is set from the same DCO edges. With that, the ten transistor cycles at tt stayed between -2.8 and +4.5 ps.

The fitted step was taken at codes 112 and 144, and a later fit put the tt lock code at 87 and the slow one at 213, so the moved preset still missed. At tt the preset of 83.97 left the error drifting by about 1 ps a cycle, and at slow the start run found the ring 0.47% off at code 212 and 0.48% off at 197. The preset is now moved by the secant of the last two start runs once there are two, and the start runs go on until one holds the whole code that the preset needs (at most four).

Runs: loop bench at tt, start runs and transistor runs before and after the change; a single-code DCO deck at band 23, code 151, 24 ns with both option sets (scratch, schematic).
