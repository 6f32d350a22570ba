# Band bits slew for a nanosecond from one BUFx2

With bank switches of 40 fins a unit, band5 carried about 0.45 pF of switch gates and a BUFx2 took 1 ns to bring it to 90% at slow, during which the band sweep's frequencies were meaningless. The switches were cut to 16 fins a unit (22 on the fine node), which still gives an r.c near 3 ps and lowers the bank's off-state load. Band5 still carries about 0.15 pF and its BUFx2 needs about 1 ns at slow, so the bench waits per changed bit (80 ps for bit 0 to 1.05 ns for bit 5) and steps the bands in Gray order. The logic's band register needs a driver of its own for each band bit (band5 loads about 2750 fins of switch gate).

Runs: bands 0, 63, 0 stepped through BUFx2 at slow (scratch, schematic).
