# DCO power read from one rising edge

The dco bench takes the DCO's supply power at 5.0 GHz from the code run that it keeps, averaged over the whole periods between rising edges of ring node n4 inside the run's measurement window. That window is 1.8 periods long, so it holds one rising edge in about one run in five, and the bench then stopped with "fewer than two rising edges for the supply power". It did so at slow once the unit cells' four mid cells moved the 5.0 GHz codes to 162 and 166, where the runs before had happened to hold two.

A window of 1.8 periods that holds one rising edge holds two falling ones, so the power now runs between the falling edges where there are not two rising edges. Both give a mean over one whole period.

Runs: dco at slow (dco_slow_failed, then dco_slow, schematic), and tests/test_tuning.py with a square n4 and a supply current of known mean in windows of one and two rising edges.
