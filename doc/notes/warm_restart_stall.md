# Warm restart that did not lock after a small frequency step

A step of the ring by -0.1% in lock gives neither count a loss (0.07 counts in 8 cycles, 0.6 in 64), and the detector holds one sign for 32 cycles, so a loss is declared and the warm test passes the band, as it should. The warm gears then did not bring the loop back. Gear 1's 16-cycle mean handed gear 2 an integrator about 1 LSB below the new code, gear 2 ended with the phase 11 ps behind, and tracking, whose proportional step moves the phase by only 0.2 ps a cycle, let the error grow to about 110 ps before it turned. Lock was not declared again, and with loss detection disarmed nothing would have restarted the loop.

The cause is the gear handover after a release with a frequency error, and it is not mended here. A warm restart that has not declared lock after 255 cycles of tracking is now followed by a full restart, which locks the loop from the band search. In this case the full restart comes 256 cycles after tracking began (edge 773) and lock is declared again at edge 1243, 3.4 us after the step, against 0.16 to 0.45 us to a settled phase for band flips, which restore the frequency exactly.

Runs: tb_lock with a step of -0.001 at edge 400 (Icarus, behavioural DCO).
