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

DTC code and count timing in the flow
-------------------------------------

The DTC code leaves the logic on the reference's falling edge. The flow constrains that output's delay against the earliest and latest DTC output edges, so that the code is stable at every DTC capture edge.

The DCO counter's word count changes on ref_rt's rising edge, and ref_rt is the reference retimed to a falling edge of the counter's first stage, so the word changes from the counter's own delay (the retiming flop's and then the sampler's clock-to-output, with the buffer between them) to about two DCO periods plus that delay after the reference's rising edge that reads it, at a point that moves from cycle to cycle with the ring's phase. The flow constrains count's input delay against clk, minimum and maximum, so that every flop that reads count on clk's rising edge (rtl/count_window.sv, rtl/lock_detect.sv) takes the word of the edge before, since a flop whose clock arrives inside that span takes the old word in some cycles and the new one in others. The span itself is not measured: the blocks bench reads only the largest delay from a reference edge to the next rise of ref_rt, at the top frequency (its counter_settle_ns), not the word's change. Two DCO periods are longest at f_low, 1.53 ns at slow (f_low of 1.304 GHz, dco in the clean-clone .ci/run of commit 5f4e4bd, schematic).
