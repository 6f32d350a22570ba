# Logic bits into the loop's transistor blocks by the kit driver

The loop bench drove each of the 27 bits that the logic sends into transistor blocks (band, fine, ratio, DTC code and the divider's reset) through its own BUFx2_ASAP7_75t_R behind 100 ohm, and held static bits with tie cells. Each kit cell brings its extracted network, and the 27 buffers took about a third of the CPU time of every transistor deck. Those bits now come from a d_cosim bridge whose edges take the kit buffer's own 20-80 % edge, through the buffer's output resistance, both measured by the bench on one kit cell at its corner (kit driver). Static bits are the same ramp source with no change. No clock or timed edge is driven by a bit of this kind. The reference stays an ideal source behind 100 ohm, and the DTC, divider and detector edges come from their blocks.

At tt the kit buffer measured an edge of 8.17 ps and 4266 ohm, and at slow 12.63 ps and 6307 ohm. Both versions of the bench were run at tt with dithered start runs, and the transistor run's figures agree within what the solver moves them.

| tt, schematic | BUFx2 each | kit driver |
| --- | --- | --- |
| DCO held at fine 189 in the first start run | 4.5731 GHz | 4.5708 GHz |
| preset from the start runs | 182 and 31/64 | 183 and 36/64 |
| first compare (aimed at -6 ps) | -5.84 ps | -6.14 ps |
| errors before the +10 ps step | -5.84 to -3.84 ps | -6.14 to -3.54 ps |
| errors after the step | +6.88 to +9.60 ps | +7.11 to +9.63 ps |
| loop.transistor_max_error_ps | 9.604 | 9.631 |
| counts | 18 18 19 18 18 18 19 18 18 18 | the same |
| decisions | five 1, then six 0 | the same |
| count, sign and correction errors, judged compares | 0, 0, 0, 11 | 0, 0, 0, 11 |
| ngspice CPU, whole bench | 1645 s | 1069 s |

The ring ran 0.05 % slower with the driver at the same code, about 1.1 fine codes, which the start runs take up in the preset. The step cap alone moves the ring's frequency by about 0.03 % between 2 and 1.5 ps (see Transistor start runs at a different step cap from the transistor run), so the two drivers differ by about as much as the solver does. Every compare of the two runs lies within 0.9 ps of the other, less than one DTC step. The settling runs gave -1.671 and -1.704 ps over their last 20 compares. Most of the time saved is in the settling run (12.0 against 8.3 minutes) and the start runs (3.3 against 1.9 minutes each).

Runs: loop bench at tt with each driver, an earlier working state of this revision (not kept as a commit) and the same tree with the former BUFx2 and tie cells put back in a scratch copy (schematic).

With the kit driver, dithered start runs and the settling run alone at wire scale 2, the bench cost 1069 s at tt, 963 s at slow, 1963 s at fast and 615 s at tt with wire scale 2 (4610 s in all, against 953, 911, 1840 and 1048 s before), with no step failure at any of them. The fast corner is still over 30 CPU-minutes. Its settling run, which starts with `chgtol=1e-17 trtol=1` added, took about 1045 s of it, its two start runs about 200 s each and its transistor run about 400 s at the 1.5 ps cap. The fast settling run still needs the added charge tolerance with the driver in place (see Solver sets for the loop bench at fast with the kit driver).
