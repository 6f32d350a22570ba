# Four unit cells in place of eight, and two that toggle the binary code

The fine DAC's eight unit cells, with the binary code held within two codes of the integrator, took the DAC to 200 devices and cost every deck that holds it about half again its CPU time (note: Unit cells and the CPU time of the DCO decks). The range that the cells need follows from the loop's gains. With the integrator d codes off the held binary code, the dithered code lies from floor(d - Kp) to floor(d + Kp) + 1 codes off it. A window of one code and a Kp under one code keep that within two codes each way, which four cells with two on cover, and after a step the integrator sits near the new code, so a limit cycle must swing a whole code to step it back. In the lock testbench's plant (2.2 ps rms of compare jitter, five seeds, four preset starts and a cold start) the integrator wandered over 0.070 to 0.082 code in 3000 to 3850 cycles of lock.

Two cells, one on at a fixed code and a window of 3/4 code, were tried first in a scratch copy of the RTL. They held the binary code through the long locks, using both ends of their range, but failed the rest:

- Gear 2's Kp of one code runs two cells out, so through the phase-hit ladder the binary code toggled between two codes: 2 to 26 moves after hits of +/-50 ps and 20 to 43 after +/-200 ps (seeds 3 and 5).
- With the codes from 176 up 0.37 code off, the hit that the carry itself makes climbed the ladder, and the binary code toggled across the carry 6 and 8 times, each toggle a new hit.
- The filter testbench's drift at a Kp of 1/2 code (pattern 3) toggled the binary code 49 times in 900 cycles, where four cells step it up one code at a time.
- A normalised Kp over 1/4 code would run the cells out in tracking as well.

Four cells held the binary code still through the long locks (one to three cells on), through hits of +/-10 and +/-50 ps, which stay in gear 2, and moved it 10 to 13 times through hits of +/-200 ps and one DCO period in gear 1, as eight cells did. The drift of 4e-7 a cycle now steps the binary code twice, one code each time, and the code that the DCO sees is the same as with eight cells in every cycle of every case, the recorded trace included.

The drift case compared the largest error about the binary code's step with the largest error elsewhere in the drift. With two steps, both of them where the integrator crosses a whole code and the dither's period is longest, the cells 2% high gave 1.78 ps about the steps against 1.45 ps elsewhere, over the 0.25 ps allowed, while exact cells, which make no hit at all, gave 1.73 against 1.51 ps. The case now holds the errors about the steps against the same drift with exact cells (1.73 ps), and passes at 1.71 and 1.78 ps.

Runs: python3 -m pytest -s tests/test_rtl_filter.py tests/test_rtl_lock.py on this revision and on a scratch copy with two cells (Icarus, behavioural DCO), and the lock testbench's integrator over the long locks (scratch script, seeds 21, 8, 3 and 5 preset and 4 cold).
