# Start runs that dither the preset as the transistor run does

The loop bench's transistor run starts in tracking from a preset fine code with six fraction bits, which the loop filter dithers between two codes from the first compare on. Its start runs measured the ring with the whole code held, because the logic holds the preset until the first compare. At slow the transistor run's error then climbed about 2.5 ps a cycle (-3.2 to +21.8 ps in one revision, -5.97 to +31.47 ps over the step in another), the ring running 1.6 to 1.9 fine codes slower than the held codes promised (see Ring slower in the transistor run than in its start runs and Ring slower with the fine code dithering than with it held).

Each start run now carries on for three cycles after the first compare with both tracking gains at zero (the kp register at 0, which also zeroes the integrator's gain). The code then dithers about the preset exactly as the transistor run's does, and the DTC code and the divider's ratio switch every cycle, but no decision moves it. The ring's frequency over those three cycles, each taken from 1 ns after its reference edge, is set against the mean of the fine codes read on the bus in the same cycles, and that point sets the preset, by the fitted step and then by the secant of the last two start runs. The first compare still comes from the held whole code, so a start run that holds the whole code the preset needs still gives the reference step that puts the first compare at -6 ps.

The dithered cycles ran slower than the held code's line at every corner measured. The table gives the shortfall in fine codes, with the held line taken through the held code at the step that the bench used.

| run (schematic) | start run | held | dithered over | shortfall |
| --- | --- | --- | --- | --- |
| tt, kit driver | 189 and 36/64 | 4.5708 GHz | 189 189 190, 4.5712 GHz | 0.04 codes |
| tt, kit driver | 183 and 49/64 | 4.5615 GHz | 183 183 184, 4.5622 GHz | -0.07 codes |
| tt, BUFx2 each | 189 and 12/64 | 4.5731 GHz | 189 189 189, 4.5726 GHz | 0.36 codes |
| tt, BUFx2 each | 182 and 37/64 | 4.5624 GHz | 182 182 183, 4.5623 GHz | 0.44 codes |
| slow, kit driver | 159 and 55/64 | 4.5806 GHz | 159 159 160, 4.5794 GHz | 1.10 codes |
| slow, kit driver | 148 and 51/64 | 4.5626 GHz | 148 148 149, 4.5617 GHz | 0.85 codes |

At tt with the BUFx2 drivers the code stayed at 189 in all three cycles and the ring still ran 0.36 codes slower than held, so the shortfall is not the dither alone. It is a slowing of the ring after the first compare, while the DTC and the divider switch every cycle, and it changes with the cells that drive the code bits.

With the preset from dithered start runs the transistor runs no longer run away. At tt (kit driver) the error went from -6.14 to -3.54 ps over the first five compares and stayed between +7.11 and +9.63 ps after the +10 ps step, against -5.84 to -1.11 and +9.52 to +15.06 ps before. At slow it went from -6.05 to -2.69 ps and from +8.23 to +11.26 ps, against -5.97 to +5.08 and +17.45 to +31.47 ps. A residual climb of about 0.6 ps a cycle remains at slow after the step, about 0.4 of a code, which tracking's gains do not take up in five cycles.

The slow start deck at 148 and 51/64 was run once more with the 1.5 ps cap in place of 3 ps. The ring ran 0.12 % faster throughout (held 4.56803 against 4.56257 GHz, the first compare 112.1 against 125.4 ps), but the dithered cycles fell short of the held line by 0.88 codes at 1.5 ps and 0.85 codes at 3 ps. The step cap moves the ring's frequency as a whole, which the start runs take up because they use the transistor run's solver set, and it accounts for about 0.03 of the 0.85 codes by which the ring slows after the first compare. The rest is the circuit's.

The transistor pair that replaced the transistor run is preset at a whole code, so neither its zero-gain run nor its start run dithers, and the start run measures the ring at the preset code itself (note: Transistor run paired with a zero-gain run).

Runs: loop bench at tt and slow, an earlier working state of this revision (not kept as a commit) (kit driver), at tt with the former BUFx2 and tie cells in a scratch copy of the same tree, and the slow start deck at 148 and 51/64 with the 1.5 ps cap (scratch), all schematic.
