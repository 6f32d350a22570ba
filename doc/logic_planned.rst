Logic not built yet
===================

Parts of the register block, the model's runs, the fine DAC drive and the flow's constraints are not built yet. Each must follow the rules below when it is, and each stands in signoff/pending until then.

Register block
--------------

The register port holds N.f, the overrides, the status and the DTC calibration's coefficients (Logic, Register port). The gains, gear lengths, preset settings and the calibration's enable are to move into it from the ports.

Relock and cold lock in the model
---------------------------------

Relock and cold lock are to be reported by the model bench as the worst over release and count phases, with the logic's own lock detection and restarts acting through the co-simulation.

Bandwidth at the cells' step
----------------------------

In lock the loop gain is the step of the unit cells that switch (Logic, section Fine code and unit cells), so the model's bandwidth is to be checked with the cells' step of each mismatch seed once the dco_mismatch bench exists.

DTC code timing in the flow
---------------------------

The DTC code leaves the logic on the reference's falling edge. The flow constrains that output's delay against the earliest and latest DTC output edges, so that the code is stable at every DTC capture edge.
