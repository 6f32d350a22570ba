# Dead fine DAC measured as a gain

With 144-cycle counts, a ring whose frequency does not move with the fine code (tb_cold with a fine step of zero) gave counts of 1300 and 1301 at codes 32 and 224, where 32-cycle counts had happened to agree. A span of one count passed as a gain, which saturated at 4095 with a preset far off the mid code. A span of 2 counts or less is now no gain, since two windows can differ by that much on a still ring, and the start falls back to code 128 and track_gain.

Runs: tests/test_rtl_cold.py, the case with a dead fine DAC, before and after the change (Icarus, behavioural DCO).
