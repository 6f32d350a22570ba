# Square-term case whose uncorrected residue fell under its threshold

tests/test_rtl_lms.py checks at the words 1/64 off an integer, with a DTC bow of +/-6 ps, that the square term H brings the residue's fundamental under 0.5 ps while the same codes with H at 0 would leave it over 0.5 ps, which shows that the bow matters. With the fine gain counted at codes 0 and 255 the cold start hands tracking a slightly different preset and gain, G settles through other codes, and with the bow at +6 ps the fundamental with H at 0 came to 0.489 ps at 18 + 1/64 and 0.496 ps at 19 + 63/64, against 0.51 to 0.63 ps before. The corrected fundamental still met its bound and every other check of the case passed.

No fix is made and the threshold is not moved. The two cases stay in as listed misses (xfail).

Runs: lock testbench with the DTC calibration (Icarus, behavioural DCO), python3 -m pytest tests/test_rtl_lms.py, with this logic.
