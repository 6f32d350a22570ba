# Gear handover on a 16-cycle mean of the whole filter output

The handover first loaded the integrator with the mean of the whole filter output (integral and proportional term) over the gear's last 16 cycles, in place of the integrator's own 16-cycle mean. In a cold start at tt and N.f = 20.0 (tb_cold, 2 ps rms jitter, seed 1) gear 0's limit cycle swung the phase by about +/-130 ps with a period that 16 cycles did not hold whole, so the mean was 7 codes off. Gear 1 handed gear 2 an error it could not hold, and tracking began with the phase 260 ps behind and still slipping.

The error of such a mean is the difference of the limit cycle's phase at the two ends of its span divided by the span, so the span is now the gear's last 32 cycles (16 in a gear shorter than 32), and the cold and warm gears are 48 cycles long so that the span misses the pull-in after the release. Over 54 plant runs (three corners, three words, three release phases, two seeds) gears of 48 cycles settled 2568 to 2592 ns after reset, 64-cycle gears 2568 to 2676 ns, and a gear 1 of 32 cycles up to 3440 ns. With the warm restart's gears at 32 cycles a bit-0 flip with the release 0.5 DCO period off took 770 to 1070 ns to a settled phase, and 272 to 460 ns with 48.

Runs: tb_cold and tb_lock sweeps over gear lengths of 32, 40, 48 and 64 (Icarus, behavioural DCO, scratch scripts not kept).
