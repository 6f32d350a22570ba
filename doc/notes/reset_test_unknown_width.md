# Reset test flagged every check once two outputs were added

With found_band and found_gain added, the reset testbench reported all 1805 of its checks as unknown, while every printed output was 0 or 1. Icarus 13 returns 1 for $isunknown of a concatenation wider than 32 bits, even with every bit known (a 43-bit concatenation of zeros gave 1, a 40-bit variable of zeros gave 0). The outputs had been 29 bits wide, which is why the check had worked until then.

The testbench now tests the reduction XOR of the outputs against 1'bx, which is unknown whenever any bit is X or Z and has no width limit. With the reset of found_gain removed, the test fails again, as it must.

Runs: tests/test_rtl_reset.py before and after the change, and once with the reset of found_gain removed (Icarus).
