# Bias power-up run stopped at fast

The model bench's first bias run from power-up ramped the supply from zero in 200 ps. At fast it stopped at 140 ps with "Timestep too small" on the gate node inside the TIEHI cell that ties en high, with the bias bench's option set and again with its cshunt fallback, while tt and slow ran through. With the supply ramped in 1 ns the fast run went through on the first option set. The settling time is counted from the supply's midpoint, and the currents follow the supply until it is up, so a slower ramp lengthens it by about half the added ramp (a 5 ns ramp gave 2.5 to 2.6 ns at fast against 0.5 to 1.4 ns with 1 ns). The bench uses 1 ns at every corner.

Runs: model bench at fast (signoff sim, 200 ps ramp), then its bias deck by hand at fast with 1 ns and 5 ns ramps (schematic).
