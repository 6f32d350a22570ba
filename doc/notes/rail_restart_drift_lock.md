# Full restart under a continuing drift not locked before the watchdog

The lock testbench's rail case presets band 31 near the top of its fine range and slows the ring by 1e-6 a cycle from edge 300 until the integrator reaches code 255. The rail loss at edge 2896 starts a full restart, which finds band 28 or 29 and tracks with errors within a few ps, but with the chord from code 0 to 255 the ring's continuing drift makes a run of 16 equal decisions about every 90 cycles, so every 64-cycle span holds a climb and lock is not declared before the start watchdog restarts the search at edge 3920. With the chord from 32 to 224 the same case locked after the restart. The drift is a ramp that the loop follows with a standing lag, and which of the new preset and the new gain tips the case has not been isolated.

No fix is made. The case stays in tests/test_rtl_lock.py as a listed miss (xfail), with and without the plant's fine bend.

Runs: lock testbench (Icarus, behavioural DCO), with the logic of this change and the one before it.
