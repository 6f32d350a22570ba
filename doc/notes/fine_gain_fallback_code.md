# Fine preset fallback gave code 0

When the count at fine code 224 is not above the count at code 32, the fine gain cannot be measured, and the cold start falls back to the mid code and the programmed track_gain. The first fine_gain wrote the mid code into the preset word as {MID_CODE, 8'd0}, while the word holds the code in bits 13 to 6 above six fraction bits. The code landed in bits 15 to 8, so the integrator was loaded with code 0 and the loop started at the fast end of the band.

The fallback is now {2'b00, MID_CODE, 6'd0}, and the test with a fine step of zero expects a preset of exactly 128 and the programmed gain.

Runs: tests/test_rtl_cold.py, the case with a dead fine DAC, before and after the change (Icarus, behavioural DCO).
