# Settling start rejected a phase it could reach

The settling run's phase is set from a start run: the stand-in DCO is advanced until the divider edge of the first compare lands 30 ps before the DTC edge. A stricter check was written on the reasoning that the counted DCO edges begin at the first edge after the release, so that an advance larger than the lead of that edge over the release would move the divider edge by a whole period. At tt the needed advance was 33.1 ps, more than that lead, and the bench stopped with "-30.0 ps of error cannot be reached from the release", while the earlier check had accepted the same advance and the settling run had started at -30.1 ps. The stand-in divider takes its release through a master and slave with a 3 ps time constant and counts on the input's high phase, so its first counted edge is not the first edge after the release's crossing.

The earlier check (any advance within one DCO period) is back, and the settling run's first compare, which the bench prints, shows the phase reached (-30.1, -30.0 and -29.8 ps at tt, slow and fast).

Runs: the whole sign-off run of a clean clone, loop bench at tt and at tt with doubled wire loads, both stopped by the check; the loop bench at tt, slow and fast with the earlier check (scratch).
