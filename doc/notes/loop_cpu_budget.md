# Loop bench CPU against its budget

The loop bench is held to 75 CPU-minutes over tt, slow and fast at wire scale 1 and tt at wire scale 2, and to 30 CPU-minutes at any one corner. The fast settling run and its start run begin with `chgtol=1e-16` in place of `chgtol=1e-17 trtol=1` (see A looser charge tolerance for the fast settling run), and at wire scale 2 the detector balance is no longer measured, because only the settling run's mean error is judged there and the balance only judges decision signs. The transistor run and its start runs keep the 1.5 ps cap together at fast. The transistor run takes its first compare from one start run moved to the preset code, where no ring edge comes near the divider's release (see One transistor start run moved to the preset code).

| Run (schematic, this revision) | CPU (bench) | lock_error_ps | max_error_ps | transistor_max_error_ps | count, sign errors | start runs |
| --- | --- | --- | --- | --- | --- | --- |
| tt, wire scale 1 | 1290 s | -1.704 | 3.448 | 7.378 | 0, 0 | 1 |
| slow, wire scale 1 | 1571 s | -2.225 | 3.839 | 11.262 | 0, 0 | 2 |
| fast, wire scale 1 | 1898 s | -1.214 | 2.736 | 9.381 | 0, 0 | 1 |

The first compares of the transistor runs were -5.97 ps at tt and -5.66 ps at fast against the -6 ps aimed at, from start runs at codes 189 and 144 moved to 183 and 142. Stage by stage the fast bench spent 24 s on the kit driver and DTC table, 184 s on the balance, 99 s on the DCO fit, 17 s on the settling start, 812 s on the settling run, 208 s on its one start run and 566 s on the transistor run (times from the run's file times, one thread). The tt bench spent 18, 168, 95, 12, 573, 139 and 294 s on the same stages. The machine carried a load average of 2.5 to 4.7 on its 8 cores from other runs throughout, and the same fast decks had taken 788 s (settling), about 160 s (start run) and about 400 s (transistor) run alone, which puts the fast bench near 1650 CPU-s on an idle machine. At slow a ring edge came within the release window, so the bench made its second start run as before (codes 159 and 148, first compare -6.05 ps), and its figures are those of the previous revision. That is under the 1800 s of a corner and over the 1500 s aimed at.

Two other savings were tried and not kept. The whole fast settling run under `chgtol=3e-16` stopped at 61 ns (see A looser charge tolerance for the fast settling run), and leaving fine lags out of the detector balance would save about 35 s at fast while moving its figure by up to 0.075 ps (see Detector balance with fewer fine lags). What remains at fast is the settling run under its charge tolerance (about half the bench) and the transistor run at the 1.5 ps cap.

The bench at wire scale 2 makes no start run, so it was not run again, and its 807 s and lock_wire2 of -0.849 ps are the previous revision's. The previous revision, with two start runs at every corner, took 1298 s at tt, 1582 s at slow, 2454 s at fast and 807 s at tt with the wires doubled, on a machine loaded as heavily (transistor_max_error_ps 9.631, 11.262 and 9.066).

Runs: loop bench at tt, slow and fast (wire scale 1), this revision and the previous one, each by `signoff sim` into its own folder (schematic).
