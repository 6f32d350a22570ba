# Cold start at slow past its lock time after gear 0's swing

In the model bench at slow (run slow_2, the logic with 144-cycle counts and 48-cycle gears, model figures from schematic parameters), the cold start at N.f = 18.25 released 0.5 DCO period early with count phase 0 had not locked 64 compares before the end of its 3.3 us run, and the bench stopped with no figures. Gear 0's limit cycle swings the phase by about +/-140 ps at slow, and this start left gear 0 at -150 ps. Gear 1 brought the error to zero only in its last compares, so the mean of the filter output that its handover loaded was about a code off the DCO's frequency, and the error grew through gear 2 to 136 ps in the first tracking cycles. The phase ladder pulled it back, and every 20-compare mean stayed under 5 ps with no error over 10 ps from 3147 ns after reset, past the row's 3000 ns. The other 26 starts had locked by 2577 ns.

In the next run at slow (slow_3) the DCO's fine shape was fitted without the single-code runs 8 codes either side of the lock codes, which the fine step now replaces. The same start was released at fine code 157 instead of 155, gear 0 left it at +36 ps, and it locked at 2439 ns. The miss thus depends on where gear 0's swing leaves the phase, which any release or count phase can reproduce, and the handover from gear 1 has no margin against it at slow (see also the note on the gear handover on a 16-cycle mean of the whole filter output). The logic is not changed here.

The bench now prints a cold start that has not locked and leaves its word's figure and model.cold_lock_ns out, so the cold_lock row fails while the other rows are still judged, and the cold runs go on to 3.5 us, so that a lock up to about 3240 ns after reset is measured with its confirming compares.

Runs: model bench at slow as slow_2 and slow_3 (signoff sim, model with schematic parameters), and the failing run's compares read again from its raw file.
