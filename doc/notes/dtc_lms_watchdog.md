# Start watchdog restarting an unsettled calibration

At 19 + 63/64 with the port's G 10% high (tb_lock, cold start, seed 3), the residue's pattern left runs of one sign long enough to withhold the loop's own lock past edge 1024, and the start watchdog restarted from the band search. The restart reloaded G from the port, so the calibration began again 10% off. With the phase-hit ladder held off while the calibration ran, the same happened at 18 + 1/64 with a bow of 6 ps at every start, and the loop never locked.

The watchdog now stands still in the tracking cycles in which the calibration runs unsettled within its window of 16 spans, so a start gets that window (2048 cycles at most) on top of its 1024. Once the calibration has settled or failed the watchdog counts again, and a start stranded outside tracking is restarted as before. In tests/test_rtl_lms.py no case restarted, and lock was reported up to edge 1682 after a cold start.

Runs: tb_lock at the four words of tests/test_rtl_lms.py, G 10% high and low, seeds 3 and 5, with and without the watchdog hold (Icarus, behavioural DCO, scratch scripts not kept).
