# Count word read as four DCO periods

The word of the DCO counter is stages 2 to 7 of its ripple chain, and it is easily read as counting four DCO periods, with a target of 4 N.f counts in a 16-cycle window. Stage 1 toggles on every DCO period, though, so it is bit 0 of the period count and the word's least significant bit is two DCO periods. The blocks bench reads the same, because it expects the word to move by half the tap edges between two samples. A search aimed at 4 N.f counts in 16 cycles would have seen every band as twice too fast and ended at band 63 for every word.

The search takes a 16-cycle window as 8 N.f counts (count x 2^13 against N.f x 2^16), and the fine-gain windows of 32 cycles as 16 N.f counts. One count in 16 cycles is then 0.78% at N.f = 16, inside the 1% that the search needs, and the fine-gain counts 192 codes apart differ by 18 to 25 counts, as the review of the gain measurement assumed.

Runs: tests/test_rtl_cold.py, whose testbench models the counter as floor(phase / 2) modulo 64 and checks every window total against the model's count to within one count at tt, slow and fast, and a sweep of tb_cold over 17 words from 16.0 to 20.0 and three start phases at each corner, run outside the tests, for the span of the fine-gain counts (Icarus, behavioural DCO).
