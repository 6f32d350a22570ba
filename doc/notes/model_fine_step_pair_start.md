# Fine-step pair parted before its first step at slow

The model bench at slow stopped at 5 GHz with "the runs part before the first step, so their edges
cannot be paired" (model bench at slow, commit 4bbfd2e, schematic). The pair's held run tied the
bits that its stepped run moves to the logic supply net through the kit's resistance, while the
stepped run drove them from a PWL source that sits at its level from time zero. Both runs start
from zero supply, so the bits came up differently, and the held run's edges stood a constant
1.0 to 1.15 ps away from the stepped run's from the second edge on (0.17 ps at 4.0 GHz, under
2 fs at 4.5 GHz, in the same run): a start-up offset, not a drift, but over the pairing's 1 ps.

Fix: the held run drives the moved bits from the same sources as the stepped run, held at their
level (benches/model/fine_step.py, run_deck's `moved`). The held deck of that run rebuilt this way
and rerun by hand at slow put every edge before the step within 0.5 fs of the stepped run's
(scratch, schematic). Test: tests/test_model.py, test_fine_step_pair_starts_alike. The offset
also stood in the step shifts at 4.0 GHz at every corner before the fix, by up to 0.17 ps against
a step of about 1.2 ps a cycle, so the loop delay and local gain figures of earlier runs at 4.0 GHz
carry that error.
