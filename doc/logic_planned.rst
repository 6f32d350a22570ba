Logic not built yet
===================

Parts of the register block, the model's runs, the fine DAC drive and the flow's constraints are not built yet. Each must follow the rules below when it is, and each stands in signoff/pending until then.

Register block
--------------

The register port holds N.f, the overrides, the status and the DTC calibration's coefficients (Logic, Register port). The gains, gear lengths, preset settings and the calibration's enable are to move into it from the ports.

Relock and cold lock in the model
---------------------------------

Relock and cold lock are to be reported by the model bench as the worst over release and count phases, with the logic's own lock detection and restarts acting through the co-simulation.

Fine DAC drive in lock
----------------------

In lock the dithered fine code moves between two adjacent DAC codes, so the loop gain is that one step, and a DNL of -0.5 LSB at the MSB halves it. The DAC's systematic carry error is under 0.005 LSB at every corner (Fine DAC, section Carries), so what moves the gain is the random DNL, 0.35 LSB (one sigma) at the MSB carry. The dither and the proportional term are to be driven through separate unit cells with enough range that the binary code stays still in lock, and the model's bandwidth is to be checked with the local gain of each mismatch seed.

DTC code timing in the flow
---------------------------

The DTC code leaves the logic on the reference's falling edge. The flow constrains that output's delay against the earliest and latest DTC output edges, so that the code is stable at every DTC capture edge.
