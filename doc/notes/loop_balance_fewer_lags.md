# Detector balance with fewer fine lags

The detector balance costs 54 reference periods of its DTC and latch deck: 5 for the calibration, 21 for the coarse pass (five lags at each of four codes, after one warm-up period) and 29 for the fine pass (seven lags at each code). At fast that was 224 CPU-s of the loop bench on a loaded machine, so the fine pass was checked for lags that could go.

The decisions of the previous revision's balance runs were read again with some of each code's fine lags left out. Only decisions that were made are reused, so the latch's previous decision at each remaining lag is the one it had with all seven, which a run with fewer lags would not repeat.

| Fine lags kept (of 7, in lag order) | tt | slow | fast |
| --- | --- | --- | --- |
| all (as printed by the bench) | +0.396 ps | +0.116 ps | +0.530 ps |
| 2 to 6 (outer two left out) | +0.393 ps | +0.153 ps | +0.530 ps |
| 1, 3, 4, 5, 7 | +0.397 ps | +0.191 ps | +0.490 ps |
| 1, 3, 5, 7 | +0.409 ps | +0.191 ps | +0.525 ps |
| 2, 4, 6 | +0.517 ps | +0.178 ps | +0.554 ps |
| none (coarse pass alone) | +0.999 ps | +1.005 ps | +1.023 ps |

Leaving out two fine lags a code would save 8 of the 54 periods, about 35 CPU-s at fast, and moves the mean by up to 0.075 ps, as much as two thirds of the slow figure itself. The balance keeps its seven fine lags, because the saving is about 2 % of the fast bench and a run with fewer lags would give other decisions at the lags that remain, which this reading cannot show. The coarse pass alone is 0.5 to 0.9 ps off, so the fine pass cannot be dropped.

Runs: loop bench at tt, slow and fast of the previous revision (schematic), balance raw files read again with fine lags left out.
