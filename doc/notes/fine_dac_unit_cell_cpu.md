# Unit cells and the CPU time of the DCO decks

Each of the fine DAC's eight unit cells is a stack of eight 20 nm gates with its own steering pair and inverter, 12 devices a cell, which took the DAC from 104 to 200 devices and a band-table deck of the dco bench from 215 to 311. A band-table half (bands_fine255_from0 of the tt run) run by hand against the same deck without the cells took 65.4 against 43.4 CPU-s, and 73.0 against 47.2 in a second pair, with the same 13033 to 13058 time points: half again the CPU time, in every deck that holds the DAC.

Sharing the upper gates of the cells' stacks cuts the devices but couples the cells. Every cell stays on, steered to i_out or to vss, and a cell steered to vss sits about 90 mV lower, so it draws another current through the shared gates and moves the shared node under the cells steered to i_out. At tt, with binary code 128, the cell steps bowed over the counts as below.

| Shared gates | Devices for the cells | Steps from count 0 to 8 (LSB) |
|---|---|---|
| 0 | 96 | 1.0000 to 1.0001 |
| 4 | 68 | 0.990 to 1.010 |
| 5 | 60 | 0.983 to 1.017 |
| 6 | 52 | 0.969 to 1.032 |
| 7 | 47 | 0.919 to 1.085 |

Four shared gates took 61.8 CPU-s where separate stacks took 66.3 in the same pair, 7% less, for a bow of 1% at the ends, so the cells keep separate stacks. The weights of the eight gates in a unit's current are 3.6 to 4.5 /V at tt (a 1 mV delvtrand on one gate of a DC unit stack), near equal, so a cell's own drain-side gate alone would set 0.77% of mismatch against the other cells where separate stacks give 2.3%.

Runs: the band-table deck by hand with and without the cells and with four shared gates (scratch, tt, schematic), the carries deck with 0, 4, 5, 6 and 7 shared gates (scratch, tt, schematic), and the DC stack deck (scratch, tt).
