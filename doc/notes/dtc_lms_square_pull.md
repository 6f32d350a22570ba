# Square term pushed to its rail during the gain's pull-in

The DTC calibration first adapted H from the end of its coarse stage, with steps of 2 and then 1/2 of r (1 - r) - 1/6. In a cold start at 18 + 1/64 with the port's G 9% low and a bow of -6 ps (tb_lock, seed 5, least-squares H of +5.9), H fell to -14.7 while G was still 5% low, saturated at -16, and the calibration failed, although G and H later came in on their own. With no bow H still wandered up to 5 codes from 0 before G had settled, and lock was reported with H 3 to 5 codes off.

The residue's fundamental at the words 1/64 off an integer is 3.9 MHz, inside the loop's bandwidth, so the loop follows part of the residue's pattern with a phase shift. A gain error's sawtooth, seen through that response, correlates with the square regressor, which draws most of its weight from the fundamental, while G's regressor keeps most of its weight in the harmonics above the bandwidth and is barely disturbed.

H is now held until G has passed two span checks (a span of 128 tracking cycles in which G moved by at most G/64, then one with at most G/128), and adapts with a step of 1 and, once settled, 1/4. Over the 16 convergence cases of tests/test_rtl_lms.py no coefficient saturated, and H at the end was within 1.3 codes of its least-squares value with no bow and within 1 code with bows of +/-6 ps.

Runs: sweeps of tb_lock over the four words, G 10% high and low, bows of 0 and +/-6 ps and seeds 3 and 5 with the stage lengths, steps and H's first stage varied (Icarus, behavioural DCO, scratch scripts not kept), then tests/test_rtl_lms.py at commit f3200d5.
