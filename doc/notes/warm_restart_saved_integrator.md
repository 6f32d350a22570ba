# Warm restart after a band upset in gear 1

Once the counts were checked from gear 1, a band bit-0 flip at edge 580 of a cold start (gear 1, tb_lock, seed 4) was lost at the next 64-cycle count, but the warm restart did not relock within 1 us and, with the release 0.5 DCO period early, not at all before its watchdog. The handover into gear 2 at edge 610 had loaded the mean of 32 cycles spent in the wrong band, about 90 codes off, and the warm restart froze the integrator there.

The integrator is now saved at the end of each 64-cycle count that passes, and a warm restart loads the older of the last two saved values, which predates any upset that the failed count saw. The counts also no longer restart at each handover, because with 48-cycle gears a 64-cycle count never ended before tracking and the same flip was lost only at edge 722. The flip now relocks in 340 to 380 ns, and every MSB and bit-0 flip of the cases in gear 1, gear 2 and tracking before the first lock in 164 to 592 ns.

Runs: tb_lock with +cold=1 and flips at edges 566, 580, 600, 630, 650, 700 and 740 (Icarus, behavioural DCO), before and after the change; the cases are in tests/test_rtl_lock.py.
