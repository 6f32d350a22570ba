# Band flip before the first lock placed from a run of the same start

The logic bench's case of a band MSB flip just before the first lock first put the flip after a fixed edge, 125, because the model bench's tracking run had declared its first lock at edge 133. With the parameters of the model bench run of commit f3a49c6 the bench's own tracking start declared it at edge 69, so the flip came 56 edges after the lock, and the case's check that the flip precedes the first lock failed (logic bench run before commit d577410).

The first span of 64 cycles passes or fails with the pull-in from the release, which moves with the start error and the DCO fit: the model bench starts 10 ps early, the logic bench at no error, and with the parameters of the run of commit 002c48f the same start locked at edge 133. The flip is now placed one 8-cycle count (8 edges) before the first lock that the phase-hit case declares, which has the same start, and the case fails when that case declares no lock. The flip fell at edge 61 with the earlier parameters (relock 183.9 ns, run of commit d577410) and at edge 125 with the present ones (relock 383.9 ns, run of commit b376d6e).

Runs: logic bench (signoff sim signoff/mayvane.toml logic), model with the tt parameters of tests/cases/model_tt.toml.
