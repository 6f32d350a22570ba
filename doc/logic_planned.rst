Logic not built yet
===================

The DTC gain calibration, lock detection, the warm restart and the register block are not built yet. Each must follow the rules below when it is, and each stands in signoff/pending until then.

Lock detection and loss of lock
-------------------------------

Lock is declared after 64 cycles with the 8-cycle DCO count within 2 counts of 4 N.f and the mean detector output within bounds. Loss of lock is declared when any of these holds:

- the 8-cycle count is off by more than 3 counts,
- the integrator sits at a rail for 16 cycles,
- in tracking, a 64-cycle count is off by more than 2 counts,
- in tracking, the detector holds one sign for 32 cycles.

The last two catch frequency errors of 0.01% to 4% (an upset of band bit 0 or 1, for example), which the 8-cycle count cannot see and which the tracking gain cannot pull back. A write to N.f restarts the sequence from the band search.

Warm restart
------------

On loss of lock the integrator is frozen and the last band found is tested first. When the loss was caused by the integrator at a rail, that band is known to be exhausted and its 16-cycle count cannot tell, so the warm test is skipped and the full band search, fine preset and gears 0 to 3 run instead.

After the warm restart's divider release the integrator is held until the detector first changes sign, as it is in the cold start (Logic, Gears and the integrator hold), so that a gear does not gather a frequency error from the release phase that the next gear's Kp cannot hold. The warm restart's gears last 32 cycles. Relock and cold lock are reported as the worst over release and count phases.

Fine DAC drive in lock
----------------------

In lock the dithered fine code moves between two adjacent DAC codes, so the loop gain is that one step, and a DNL of -0.5 LSB at the MSB halves it. The DAC's systematic carry error is under 0.005 LSB at every corner (Fine DAC, section Carries), so what moves the gain is the random DNL, 0.35 LSB (one sigma) at the MSB carry. The dither and the proportional term are to be driven through separate unit cells with enough range that the binary code stays still in lock, and the model's bandwidth is to be checked with the local gain of each mismatch seed.

DTC code timing in the flow
---------------------------

The DTC code leaves the logic on the reference's falling edge. The flow constrains that output's delay against the earliest and latest DTC output edges, so that the code is stable at every DTC capture edge.
