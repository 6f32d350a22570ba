# Operating point of the DCO bench with the real tap loads

The dco bench loaded the tap with three BUFx2 inputs, while in pll_analog the tap drives the first TSPC cell of the divider, the first stage of the DCO counter and the clock buffer's input. With those three blocks on the tap the operating point of the band sweeps failed at tt under each of the bench's option sets (noopiter, none, a 10 Gohm node shunt), with gmin and source stepping both failing and ngspice naming the tie cell's internal gate as the node in trouble. Starting each sweep from zero supply instead took over 5.5 CPU minutes for one sweep.

The counter is the cause. Each block was put on the tap alone in the first 0.3 ns of the failing sweep deck at tt: the divider (held in reset by div_rst) and the clock buffer passed, and the counter failed exactly as the whole deck did. The counter has no reset, and with the tap held at a rail by the ring's `.ic` every stage's held output, the reference retimer's precharged node and the six samplers' held outputs are connected only to gates and off devices. Their levels are set by leakage alone, and the later stages see a clock near mid-rail, so the seven cascaded stages leave Newton with no usable solution. The tie cell is named only because the first step collapses there.

The sweeps now start the counter at count zero with its clocks low (`.ic` on every stage's output, stage node and precharged node, the retimer's precharged node and the samplers' outputs), which is the start the blocks bench's counter decks use and agrees with the tap held low by the ring's own `.ic`. The divider is held in reset through the operating point and released by one rising edge of rel 0.2 ns into the run (0.4 ns in a run from zero supply), so its first cell clocks as it does in lock, with p at 2. The clock buffer drives 50 fF. All three loads sit on the logic supply, so vsup still carries only the bias and the DCO. The counter's reference is held low, which leaves its samplers static.

Every sweep at every corner passed its operating point with `noopiter`, and every DCO row was met. Against the same revision with the three BUFx2:

| Figure | Tap load | tt | slow | fast |
|---|---|---|---|---|
| largest change of a band's frequency at code 0 or 255 | | 0.04% | 0.02% | 0.21% |
| f_high | three BUFx2 | 9.636 GHz | 6.397 GHz | 14.246 GHz |
| | real loads | 9.632 GHz | 6.398 GHz | 14.256 GHz |
| fine_share | three BUFx2 | 42.26% | 42.18% | 42.55% |
| | real loads | 42.22% | 42.19% | 42.48% |
| fine span over the bands | three BUFx2 | 9.03 to 9.51% | 8.80 to 9.35% | 9.21 to 9.71% |
| | real loads | 9.02 to 9.51% | 8.81 to 9.37% | 9.19 to 9.64% |
| fine step at 5.0 GHz, per LSB | three BUFx2 | 0.0338% | 0.0327% | 0.0347% |
| | real loads | 0.0339% | 0.0321% | 0.0345% |
| band and fine code of 5.0 GHz | three BUFx2 | 19, 131 | 5, 164 | 47, 124 |
| | real loads | 19, 130 | 5, 163 | 47, 124 |
| ngspice CPU, wire scale 1 | three BUFx2 | 148 s | 176 s | 139 s |
| | real loads | 571 s | 849 s | 963 s |
| ngspice CPU, wire scale 2 | three BUFx2 | 143 s | 172 s | 130 s |
| | real loads | 590 s | 1775 s | 900 s |

The CPU time grows because the 311 devices of the three loads are evaluated at every time point. In the earlier scratch runs at tt the number of time points grew by 1 to 7% and the Newton iterations by about 2%, and neither `bypass=1` nor `abstol=1e-10` changed the load time. The costliest run is slow at wire scale 2, whose two sweeps of the slower half of the bands took 552 and 487 s of analysis against 304 and 228 s at wire scale 1. The power and model benches take their code searches from the same decks, so they grow the same way.

Runs: the dco bench at tt, slow and fast with the real loads (build/h/dco_tt_loads, dco_slow_loads, dco_fast_loads) and with the three BUFx2 at the same base (build/h/dco_tt_base, dco_slow_base, dco_fast_base), schematic, stock ngspice. Earlier, by hand: the failing sweep deck with each load alone, 0.3 ns and 4 ns, and the whole sweep with the divider held in reset and released (scratch).
