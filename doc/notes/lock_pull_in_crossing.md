# Lock declared while a pull-in crossed zero

The first lock rule asked for eight 8-cycle counts within 2 counts of 4 N.f and between 16 and 48 decisions of one sign in 64. On the preset path started in tracking with the phase 44 ps behind, the loop pulled in with about 90 slow decisions and overshot. A 64-cycle span that held 32 slow and then 32 fast decisions met both rules, lock was declared at edge 132 while the error was still near 7 ps, and the fast run that followed reached 32 decisions, so a loss was declared and a warm restart changed the outputs of a run that had never lost lock.

Lock is now withheld from any span that holds a run of 16 equal decisions. A loop that toggles as a settled bang-bang loop does never has such a run, and a pull-in always has one. The same preset run now declares lock at edge 324 and keeps it.

Runs: tb_track with the tracking case of tests/cases/track_trace.txt (Icarus, behavioural DCO), before and after the change. The run rule is covered by tests/test_rtl_lock.py with periodic decisions of runs 15 and 16.
