# Model bench timed out at fast after the tap loads moved into the tuning decks

Once the tuning decks carried the divider, counter and clock buffer on the DCO tap, the model bench at fast did not finish within signoff's 30 minutes (model run at fast, schematic). Its DCO runs alone took 1498 CPU-s, against about 130 s with three BUFx2 on the tap, because the loads' 311 devices are evaluated at every time point and the fast bands need the shortest steps.

The band table now runs its two halves of the bands as two ngspice processes at once, which also serves the dco bench (its tt figures were unchanged in the rerun), and the model bench has a 60-minute limit like the dtc bench. The next run at fast finished with 1419 CPU-s in its DCO runs.
