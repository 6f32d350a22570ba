# Fine-gain chord read from single-code runs, and the fine shape it implied

The model bench took the logic's two window counts from single-code runs of the lock band, and fitted the fine shape s from the local gain of the paired fine step over that chord. It found s of -0.024, -0.038 and -0.140 at tt, slow and fast, and the logic's one constant (-0.14, codes 32 and 224) left the corrected gain -4.2 to +4.9% off the local gain (runs tt_4, slow_4 and fast_4), so the bandwidth row was missed at tt and slow.

The spread came from the runs, not from the ring. A single-code run reads its window about 1 ns after the band has stepped from band 63, and it ran faster than the same band held from zero supply for 10 ns and more by an amount that moves with the code: at tt on band 18 by 0.28% at code 32, 0.37% at code 91 and 0.55% at code 224 (schematic, held decks of the fine-step deck's kind at 3 ps and 2 ps caps). Over a chord of about 7% of the frequency that is several percent of its slope. Held runs at 11 codes on the 5.0 GHz bands of tt_4, slow_4 and fast_4 (bands 18, 5 and 46) lie on smooth curves (a quartic fits each within 2e-5), and their local slopes agree with the paired fine steps within 0.6%. On them the gain falls linearly with the code: 1 + s (c - 127.5) / 128 times the chord from code 0 to 255, with s of -0.079 at tt, -0.093 at slow and -0.074 at fast. The ring's frequency also moves by about 0.1% between a 3 ps and a 2 ps step cap and by about 0.3% under gear integration, so every run that a chord is read from must share one option set.

The logic now counts at codes 0 and 255, the widest span the code range allows, and takes its preset on the bent curve and its gain at the preset with s = -0.083, the mean of the three. On the held curves this leaves the gain within -0.85 to +0.43% of the local slope for lock codes from 40 to 215, and the span's count bound falls to about 1.5 to 1.9%. Windows placed about an estimate of the lock code from the band search's count (16 cycles, so one count is about 19 codes) were evaluated on the same curves and gain nothing over the fixed chord once s is known this closely: the narrower span adds about as much count error as the centring takes off. The model bench now holds each lock band at codes 0 and 255 until its bias has settled, places the lock code where the logic places its preset, and fits s at each line from where its fine step's two held frequencies lie against that chord.

With the preset on the bent curve, the behavioural plant's straight fine law puts a cold start's preset about 5 codes low, which a warm restart before the first lock reloads and its gears 1 and 2 do not pull in (lock testbench, flips in gears 1 and 2 of a cold start, timed out). Those cases and the rail case now run the plant with the same bend (plusarg fine_bend).

Runs: held decks at tt, slow and fast by hand against the runs tt_4, slow_4 and fast_4 (schematic); the candidate chords evaluated in Python on those curves; lock testbench (Icarus).
