# Bandwidth out of its window with one fine-shape constant

With the logic's 144-cycle counts, Kp in 2^-12 code and the shape term SHAPE = -0.14, and L(z) at the measured loop delay, the model bench put the bandwidth at 3.472 to 6.543 MHz at tt and 3.513 to 6.682 MHz at slow, so model.bandwidth_mhz missed 3.5 to 6.5 MHz at both, and at 3.549 to 6.274 MHz at fast, where it was met (runs tt_4, slow_4 and fast_4, L(z) from schematic parameters). The phase margin was at least 57.2 deg everywhere. The sigma_t window alone spans 3.65 to 6.28 MHz at D = 2.15 with an exact gain, so the gain may be off by only about -4% to +3.5%.

The count error is no longer the cause: the span between the two windows is read within 1.9 to 2.6%, and found_gain follows it. The shape term is. The local gain over the chord, from the paired fine steps and the single-code chord runs, was 1.045, 0.985 and 0.989 at lock codes 116, 140 and 91 at tt, 1.020, 1.011 and 0.999 at codes 83, 93 and 162 at slow, and 1.013, 1.020 and 0.972 at codes 115, 105 and 134 at fast. The fitted s is -0.024 at tt, -0.038 at slow and -0.140 at fast, and the logic's -0.14 leaves the corrected gain -3.3 to +4.9% off at tt and -4.2 to +2.7% at slow. The three lines of a corner lie on different bands, and the ratio does not follow the code alone: the best single s over all nine lines, -0.046, still leaves -3.9 to +2.7%.

No fix is built. A shape term cannot hold the gain within the window over bands and corners, so the logic needs the local gain itself near its preset code (a third count a few tens of codes from the preset, or counts that bracket it), or the window of sigma_t must narrow once the jitter budget gives each corner's sigma_t. Note also that the chord comes from single-code runs read about 1 ns after a band step from band 63, and a held run of the loop-delay deck at band 28, code 116 at tt ran 0.27% slower than the single-code run at that code (0.09% of it from the deck's 3 ps step cap), so the chords may carry a bias of their own that a settled deck would remove.

Runs: model bench at tt, slow and fast as tt_4, slow_4 and fast_4 (signoff sim, transistor runs schematic, L(z) model), and the held deck at tt by hand at 3 ps and 2 ps caps.
