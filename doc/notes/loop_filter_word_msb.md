# Loop filter word without the code's MSB

pll_cosim exports the loop filter's output before its dither as a 14-bit word, so that the loop bench can see the direction of each correction. It took bits 23 to 10 of the output, the code and six fraction bits while the filter had 16 fraction bits. When the filter went to 17 fraction bits the slice was left in place, so the word held code bits 6 to 0 with seven fraction bits, and it wrapped by 128 codes wherever the code crossed 128. A correction across that code would have read with the wrong sign. The loop bench's transistor runs lock near codes 144 to 184 and never crossed it.

The word now takes bits 24 to 11. The trace of pll_cosim's outputs was generated again, and every word in its 3400 cycles equals the earlier word shifted down a bit with the code's MSB above it.

Runs: tests/make_track_trace.py before and after the change, compared column by column (Icarus, behavioural DCO).
