# Slow settling run stopping under the first solver set

With the stand-in divider fitted to the transistor divider (read 0, edge delay 125.5 ps at slow), the loop bench's settling run at slow stopped under the first solver set (`abstol=1e-10 cshunt=1e-17`, 3 ps cap) with the time step too small at 413.49 ns, on the current of the ground source, 60 ps after a compare that the detector resolved at -3.9 ps and 27 ps after a DCO edge. No block changed at that instant that the run had not passed through a hundred times before, so this is the kind of step failure that moves with any change to the deck.

| Set on the same deck (slow, wire scale 1) | Result | Time points | CPU |
|---|---|---|---|
| first set, 3 ps cap | stopped at 413.49 ns | | 373.7 s to the stop |
| first set, 2 ps cap (the bench's fallback) | ran through | 418,746 | 997.5 s |
| `chgtol=1e-16`, 3 ps cap (the bench's fourth set) | ran through | 323,087 | not recorded |

The same run at the commit before the fit had 279,079 points under the first set (clean-clone run of 009cef2). The slow settling runs now start with the fourth set, which costs about 16% more points than the first, where the 2 ps cap costs 50% more and the failed first attempt another 374 s.

Runs: readfit_loop_slow (the loop bench through `signoff sim` at slow, commit 10e2bfc with the fit, schematic for the DTC and detector), and the deck of its settling run by hand in slow_settle_fail with each set (scratch). CPU times were taken with four to seven other runs on the machine.
