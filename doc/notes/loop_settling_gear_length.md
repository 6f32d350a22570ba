# Settling run left tracking with a frequency error

The first settling run at tt used gear lengths of 16 cycles, the sequencer's shortest. Gear 2 (Kp of 1 LSB) was still pulling in from the phase error when its 16-cycle integrator mean was handed to tracking, so tracking began about 0.28 LSB (1e-4 of the frequency) off. Tracking's Kp of 1/8 LSB moves the phase only 0.18 ps a cycle against the 0.4 ps a cycle of that error, and its integrator (1/256 LSB a cycle) needs about 70 cycles to take it up, so the detector error climbed to +20 ps and the mean of the last 20 compares was 20.3 ps.

With the plan's 32-cycle gears, gear 2 settles before its last 16 cycles are averaged, and the mean of the last 20 compares of the same run was -0.87 ps. The cold start's 64-cycle gears, with the integrator held until the first sign change, came with the band search.

Once every device was drawn at 20 nm, the fit at fast moved to band 52 and code 108.4, and 32-cycle gears failed there the same way. Gear 2 handed tracking an integrator about 0.27 LSB low (6921 against about 6938 in units of 1/64 LSB), every decision in tracking had one sign, and the error climbed from 0.8 to 13.8 ps over the 64 settled cycles (mean of the last 20 13.35 ps, largest 14.84 ps, against 5 and 10). The settling run now uses the cold start's 64-cycle gears. Loading the handover with the mean of the whole filter output, which the plan asks for, cures the cause, but it changes the logic's restarts and is not made here.

Runs: the loop bench's settling run at tt, N.f = 18.25, from -30 ps, with gear lengths 16 and 32 (scratch, DCO, divider and counter as fitted stand-ins, DTC, detector and bias as transistors).
