# A looser charge tolerance for the fast settling run

The fast settling run stops with the time step too small under the loop decks' plain set (`abstol=1e-10 cshunt=1e-17`) at 9.3 ns, on the DTC edge that releases the divider, and it had run under `chgtol=1e-17 trtol=1` at the 3 ps cap, about 1000 CPU-s of the fast bench. The trtol in that set does nothing in these decks, because ngspice sets trtol to 1 itself in any deck with XSPICE devices ("Reducing trtol to 1 for xspice 'A' devices" in every loop log). The charge tolerance alone sets the cost, so it was tried at looser values.

| Fast settling deck, 3 ps cap | Options beyond `abstol=1e-10 cshunt=1e-17` | First 30 ns |
| --- | --- | --- |
| set 0 | none | step too small at 9.32 ns (6 s) |
| set 0 | `klu` | step too small at 9.32 ns (6 s) |
| set 0 | `xmu=0.3` | step too small at 1.09 ns |
| set 0 | `method=gear` | step too small at 5.09 ns |
| | `chgtol=1e-15` | step too small at 9.31 ns (7 s) |
| | `chgtol=3e-16` | ran through, 21.5 s |
| | `chgtol=1e-16` | ran through, 25.4 s |
| | `chgtol=1e-16 klu` | ran through, 25.2 s |
| | `chgtol=1e-17 trtol=1` | ran through, 37.2 s |
| | `chgtol=1e-17 trtol=1 klu` | ran through, 36.3 s |

The whole fast settling run (817 ns) under `chgtol=1e-16` at 3 ps ran through in 788 CPU-s and gave a lock error of -1.224 ps and a largest error of 2.558 ps over 64 settled cycles, with no count error and gear 3 at the end. The set was put in the loop decks' list of sets ahead of `chgtol=1e-17 trtol=1`, which stays as its fallback, and the fast settling start run takes the settling run's own set, so that the phase that it sets is found under that set. `chgtol=3e-16` cost 15 % less over the first 30 ns, but the whole run under it stopped with the time step too small at 61.3 ns after 48 CPU-s, so the fast settling run keeps `chgtol=1e-16`.

Under `chgtol=1e-16` the fast settling deck took the 3 ps cap on 66 % of its steps, so larger caps were tried with the same options. Over the first 120 ns it took 142 CPU-s at 3 ps, 127 s at 4 ps and 105 s at 5 ps, and the detector errors of the 26 compares at 5 ps were within 0.08 ps of those at 3 ps. The whole run at 5 ps went through in 685 CPU-s with 228682 time points against 333924.

| Fast settling run, `chgtol=1e-16` | lock error | largest error | count errors | mean fine code |
| --- | --- | --- | --- | --- |
| 3 ps cap (as printed by the bench) | -1.214 ps | 2.736 ps | 0 | 144.578 |
| 5 ps cap | -1.284 ps | 2.892 ps | 0 | 144.594 |

The fast settling run and its start run now begin at the 5 ps cap, and fall back to 3 ps and then to `chgtol=1e-17 trtol=1`. No other run uses the 5 ps set, because a transistor ring at that cap would lose the frequency that its start runs measure. At tt the settling deck under the plain set stopped with the time step too small at 1.12 ns (5 and 6 ps caps) and at 5.12 ns (4 ps cap), each time on a DTC output edge, and with `chgtol=1e-16` at 5 ps its first 120 ns cost 105 CPU-s against 96 s for the plain set at 3 ps, so tt, slow and the doubled wires keep the plain set at 3 ps.

KLU does not speed these decks. On the first 10 ns of the fast transistor start deck it took 85 CPU-s against 84 s for Sparse at the 1.5 ps cap. The same deck took 73 s at the 2 ps cap and 207 s under `chgtol=1e-16` at 3 ps, so the charge tolerance is no help to the transistor runs, which keep the 1.5 ps cap with their start runs.

Runs: the fast and tt settling decks of the previous revision's loop bench with only the cap, options and stop changed (scratch, schematic), the fast loop bench's own settling deck of the previous revision with only the charge tolerance changed to 3e-16 (scratch, schematic), and scratch copies of the fast settling deck and the fast transistor start deck (preset 145 and 0/64, band 53, G = 169), written by the loop bench's own deck code with the fits of a fast run of this revision, only the options, cap and stop changed (schematic).
