# Detector balance failing its fine pass at slow

At slow the loop bench stopped in the detector balance with "code 26: the coarse sweep never crosses balance", although the coarse pass had crossed at every code. The check that raised it ran after both passes, and after the fine pass it only computed a bracket that no later pass used.

At code 26 the coarse pass decided +1 at a lag of -0.07 ps and -1 at +1.94 ps, so the fine pass took seven lags from -0.07 to +1.94 ps. In the fine pass the latch decided -1 at every one of them, -0.07 ps included. The lag sits within about 0.1 ps of the balance there, and the decision at one lag changes with the latch's previous decision, which the shuffled order varies between passes.

| Code (G = 104) | Coarse pass, lags (ps) and decisions | Fine pass |
| --- | --- | --- |
| 26 | -4.07 +1, -2.06 +1, -0.07 +1, +1.94 -1, +3.96 -1 | -0.07 to +1.94, all -1 |
| 52 | -0.05 +1, +2.05 -1 at the split | +0.04 to +2.05, all -1 |
| 78 | +0.06 +1, +2.04 -1 at the split | -0.04 to +2.04, all -1 |
| 104 | -0.03 +1, +2.01 -1 at the split | -0.22 +1, then -1 from +0.29 |

The brackets are now formed once, from the coarse pass (fine_brackets in benches/loop/balance.py), and the balance of each code is taken from the decisions of both passes together, as it was before. The random order of the lags is drawn as before, so every run in which the fine pass crossed gives the same figure. The slow run's raw files, read again with the change, give -0.07, +0.14, +0.26 and +0.13 ps at codes 26, 52, 78 and 104, a mean of +0.116 ps. The tt run's files give +0.396 ps as the run printed.

Runs: loop bench at slow (schematic) that stopped in the balance, its balance raw files read again with the change, and the tt loop bench's raw files read the same way.
