# Slow settling run stopping under the first solver set

With the stand-in divider fitted to the transistor divider (read 0, edge delay 125.5 ps at slow), the loop bench's settling run at slow stopped under the first solver set (`abstol=1e-10 cshunt=1e-17`, 3 ps cap) with the time step too small on the current of the ground source. It did so in two decks that differed only in the DCO phase from their start runs (advances of 213.2 and 213.4 ps): at 413.49 ns, 60 ps after a compare that the detector resolved with the two edges 3.9 ps apart, and at 529.49 ns, 60 ps after one with the edges 0.04 ps apart, whose q rose 110 ps after the clock. The fitted loop settles closer to the detector's balance than the unfitted one did (note: Stand-in divider read point against the transistor divider), and at slow the detector's metastability window is the widest of the corners (10 ps in the dtc bench), so more compares land inside it. The same run with the unfitted stand-in had run through under the first set (clean-clone run of 009cef2, 279,079 points).

| Set, on the deck of the 529 ns stop (slow, wire scale 1) | Result | Time points | CPU |
|---|---|---|---|
| first set, 3 ps cap | stopped at 529.49 ns | | |
| `method=gear` | ran through | 279,468 | 794 s |
| `cshunt=1e-16` | ran through | 279,680 | 791 s |
| `chgtol=1e-15` | ran through | 283,511 | 816 s |
| `xmu=0.3` (the trapezoidal rule damped) | stopped at 797.50 ns | | 789 s |
| first set at a 2.5 ps cap | ran through | 334,648 | 906 s |
| `chgtol=1e-16` (the bench's fourth set), whole bench | ran through | 323,087 | 1004.9 s |

On the deck of the 413 ns stop, the bench's own fallback, the first set at a 2 ps cap, ran through in 418,746 points (997.5 CPU-s under load) and the fourth set in 323,087.

The stop moves with the start run's phase: with `xmu=0.3` for its start run as well (an advance of 214.9 ps), the settling run stopped after 187 CPU-s (readfit_loop_slow3). No set can be shown to run every deck through, so the bench fixes a pair that ran: at slow the settling start run takes the fourth set, whose phase gave the deck of the table, and the settling run the first set with the charge tolerance at a tenth of its default (`chgtol=1e-15`). Of the sets that ran, it is the one that only tightens a tolerance: `cshunt=1e-16` adds 0.1 fF to every node of the circuit, and `method=gear` changes the integration rule, which moved the DTC's delays by 0.13 ps in the dtc bench. The start run only places the first compare, and its phase moved by 0.2 ps between the first and fourth sets. The fourth set for the settling run as well would have brought the slow loop bench to 1803.8 CPU-s (readfit_loop_slow2), past the 30 minutes a corner that the CI budget allows. A later change to the deck can move the stop again; the fallback sets then still run it, at their cost.

A first reading of the table took the `xmu=0.3` run as run through, because ngspice wrote its step failure to the error stream, which the hand runs kept apart from the log; the loop bench with that set stopped at the same 797.50 ns (readfit_loop_slow4). Each hand run was then read from its raw file's last time point.

Runs: readfit_loop_slow, readfit_loop_slow2, readfit_loop_slow3 and readfit_loop_slow4 (the loop bench through `signoff sim` at slow, at commits 10e2bfc and f8dec14 and with the damped set, schematic for the DTC and detector), and the settling decks of those runs by hand with each set in slow_settle_fail (scratch). The variants ran side by side on the same machine, so their CPU times carry the same load.
