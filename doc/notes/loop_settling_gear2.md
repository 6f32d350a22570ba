# Settling run from gear 2

The settling run spent 80 of its 152 reference cycles in gears 1 and 2 of 40 cycles each, while the rows read only its last 64 compares. It now starts in gear 2 and stays there for 64 cycles before tracking, 136 cycles in all. Gear 2's Kp of one code a decision takes the first compare's -30 ps in about 22 cycles with the integrator held until the detector first changes sign, and the handover loads the mean of the filter output over the gear's last 32 cycles.

A behavioural model of the gears (bang-bang decisions with 1 ps of detector noise, a fine step of 0.034% a code at 4 ns, the RTL's gear gains, a loop delay of one cycle, 20 seeds at 11 preset errors from -0.5 to +0.5 code) gave these worst cases over its 220 cases:

| First gear and length | Cycles | Worst mean of the last 20 | Worst error over the last 64 | Cases over 2 ps mean or 8 ps |
| --- | --- | --- | --- | --- |
| gear 1, 40 cycles each | 152 | 0.90 ps | 4.33 ps | 0 |
| gear 2, 64 cycles | 136 | 0.54 ps | 3.78 ps | 0 |
| gear 2, 48 cycles | 120 | 14.13 ps | 14.30 ps | 48 |
| gear 1, 32 cycles each | 136 | 17.39 ps | 18.02 ps | 64 |

Shorter runs leave gear 2 before its integrator has settled, so 64 cycles were kept. The model does not hold the integrator after the release, which slows the real run's first cycles, so the transistor settling runs are the measure (see the note Loop bench CPU against its budget for their figures).

The preset's own cycles fell from two to one, and the start run and the pair stop 1.2 and 2.5 ns after their last read reference edge (1.5 and 3.5 ns before), once the last compare's decision and code have been read.

Runs: the gear model in numpy (scratch), and the loop bench at tt and at tt with wire scale 2 (c_tt, schematic).
