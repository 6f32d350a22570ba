Phase-domain model
==================

The model closes the loop of the RTL around behavioural parts that carry phase, not waveforms. The DCO integrates its frequency into excess phase, and the divider advances a phase threshold once a reference cycle, so the deck has one divider event a reference cycle where a waveform model has one every DCO cycle. Its parameters are measured on transistors at the same corner by the model bench (benches/model), which then runs the deck in tracking, through upsets in lock and from a cold start, and evaluates the linearised loop with the loop delay that it measures on transistors. The deck is benches/model/loop.sp.

Deck
----

Phases are in DCO cycles and times in ps. The excess phase x is taken against fc = N.f / T_ref, so a DCO exactly on frequency keeps x constant, and the divider threshold Theta is kept against fc times the reference edge time.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Part
     - Form
     - Equation as in the deck
   * - DCO
     - Verilog-A (model/dco_phase.va, OpenVAF)
     - T = (period_base + sum of band_weight_i b_i + band_bend2 y^2 + band_bend3 y^3 + band_bend4 y^4) (1 + fine_slope u + fine_curve u^2 + fine_cube u^3), with b_i the band bits, y = band / 63 and u = (fine - 128) / 128, and dx/dt = 1 / T - fc. A PWL source in series with its output (Vhit) adds hit_cycles to x at upset_time, a phase hit
   * - Counter
     - behavioural sources, one a bit, XSPICE adc_bridge and d_dff clocked 300 ps after the reference (ref_rt)
     - count = floor((fc t + x + count_phase) / 2) modulo 64, so count_phase places the DCO's cycles against the counter's sampling
   * - Divider
     - behavioural sources on a master and a slave capacitor
     - Theta <- Theta + 16 + p - N.f once a cycle, 1.5 ns before the reference edge, with the p then present (read late in the interval that it sets, as on transistors)
   * - Release
     - XSPICE d_dff on div_rst, clocked by the reference
     - while it holds, Theta <- x + fc (tau + start_error), so the first free compare is start_error off, or restart_error off for a release after upset_time
   * - DTC
     - XSPICE d_dff code register (100 ps clock to output) and a behavioural source
     - tau = dtc_delay + dtc_lsb c + sum of dtc_bit_i b_i + dtc_square x^2 + dtc_cube x^3 + dtc_knee exp(-c / 12), with c the code, b_i its bits and x = c / 255, the code taken on the reference edge and used at the next compare. Only the spur runs set the terms after dtc_lsb, and the other runs leave them at 0
   * - Detector
     - behavioural comparator, XSPICE adc_bridge and d_dff (200 ps clock to output)
     - lag = (Theta - x) / fc - tau, and q = 1 when lag < detector_offset, sampled on the reference edge
   * - Logic
     - RTL in Icarus through d_cosim (build/rtl/pll_cosim.vvp), delay=20p
     - +cold=1 in sim_args runs the cold start (bias wait, band search, fine gain, gears of 48 cycles), +cold=0 the preset path. The test-only plusargs +flip_at and +flip_mask flip bits of the band register just after a reference edge, counted from the release of reset, and +events=1 logs each lock, unlock and loss

The divider edge minus the DTC edge is lag at any instant of the cycle, because both edges move with the time at which it is evaluated and the difference only drifts with the frequency error. The detector can therefore sample it on the reference edge with no edge of its own, and its decisions are exact to the solver's tolerance rather than to a time step.

XSPICE has no code model that holds an analog value on a clock, so the divider's threshold is held by the master and slave sources. The master follows the next value only below 0.2 of the update clock and the slave only above 0.8, so the two never move together on a clock edge (see the note on the model divider's update race).

The counter's sources step every two DCO cycles, so they add events inside each reference cycle, and only their samples 300 ps after each reference edge reach the logic. The count follows the DCO's whole phase, fc t + x, which grows to thousands of cycles over a cold run, while the detector and divider work on differences of x and Theta.

The transient's maximum step is 20 ps. A counter bit reaches the logic at the first time point after it changes, so the step moves the count phase by up to its own length. At 40 ps the three cold starts at N.f = 16.0 and count phase 2/3 preset the fine code at 133, as at count phase 0, against 128 at 20 ps. At 80 ps two cold starts locked about 100 ns earlier with fine codes up to 100 apart (model bench at tt with a 40 ps step, and its decks rerun by hand at 80 ps).

The metastable window is measured and printed but not used in the deck. A decision inside it resolves within tens of ps, and the logic takes it a reference period later.

Parameters
----------

The bench measures each parameter on transistors through the corner's header and netlist, then writes its own copy of the deck into the run folder with the measured values, the registers in sim_args and absolute paths.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Parameter
     - Measurement
   * - every band at fine code 128
     - tuning.band_table, two runs of 32 bands each, DCO with bias and its three tap loads
   * - band at 4.0, 4.5 and 5.0 GHz
     - the slowest band still at or above the target at code 128 and its two neighbours, run at codes 0 and 255 (one run a code), and among them the band that holds the target nearest the middle of its range, as the dco bench picks it
   * - chord of the gain normalisation
     - the lock band held at fine codes 0 and 255 from zero supply in the fine-step deck (benches/model/loop_delay.sp), each read over 10.5 to 14 ns once its bias has settled, as the logic's windows count it
   * - fine code and frequency
     - the code at which the logic places its preset from those two frequencies (section Gain that the logic finds), the frequency there interpolated between the fine step's two held codes
   * - fine_gain (local)
     - a step of the lock band's code from 8 below the lock code to 8 above it and back, against a run with the code held (benches/model/loop_delay.sp, see Loop delay), from the mean of the two steps' frequency changes, under the option set of the held ends
   * - band_gain
     - the neighbouring bands at codes 0 and 255, taken linear in period to the lock code
   * - DCO fit (period_base, band_weight_i, band_bend2 to 4, fine_slope, fine_curve, fine_cube)
     - least squares over the 64 bands at code 128 for the band terms. For the fine terms, a cubic in u through each lock band's held runs (codes 0 and 255 and the fine step's two codes), scaled to 1 at code 128, with the three lock bands' coefficients averaged
   * - dtc_delay, dtc_lsb
     - one DTC run at codes 0, 32, 64, 96, 128 and 160 with the detector and the release cell as load, straight line through the delays
   * - the DTC's law for the spur runs (every dtc_ term)
     - one DTC run at 19 codes after the reference has settled, least squares (see Fractional spur)
   * - detector_offset, metastable window
     - the detector clocked by the DTC at code 0, data swept 13 points over +/-30 ps and 11 points across the balance, as the dtc bench does with more points
   * - bias settling
     - the bias from power-up (benches/model/bias_startup.sp), with the supply ramped from zero in 1 ns and en tied high, into the ring's fine diode, the fine DAC at code 128 and the DTC's diode. The largest of the times that i_fine, i_unit and i_dtc take to settle within 1%, from the supply's midpoint
   * - loop delay D (used in L(z), not in the deck)
     - the same two runs at each lock line (see Loop delay)

The bench prints the largest error of the DCO fit against every transistor run that it made (model.dco_fit_error_pct). The tracking run is at N.f = 18.25 (4.5625 GHz) on the 4.5 GHz band, started in the tracking gear from the fine code at which the fit gives fc, with its six fraction bits, and 10 ps early (start_error = -10 ps) at the release. The DTC gain G is round(1 / (fc dtc_lsb)), and track_gain comes from the local fine gain.

Linearised loop
---------------

A detector with output +/-1 and Gaussian timing noise sigma_t linearises to Kbb = sqrt(2/pi) / sigma_t. The open loop is

    L(z) = Kbb (Kp + Ki / (1 - 1/z)) (K_DCO T_ref / f) z^-D / (1 - 1/z)

with Kp = found_gain / 4096 LSB and Ki = Kp / 32 from rtl/loop_filter.sv, K_DCO / f the local fine gain at the lock code and D the loop delay measured on transistors. The closed-loop bandwidth is where ``|L / (1 + L)|`` falls 3 dB below its low-frequency value, and the phase margin is 180 degrees plus the phase of L where |L| = 1. mayvane/model.py holds this arithmetic, and the bias bench's error transfer uses the same code with its own constants.

The loop is evaluated at 4.0, 4.5 and 5.0 GHz, at sigma_t = 1.6 and 2.9 ps (both ends of the window that the loop is designed for, because the jitter budget that gives sigma_t at each corner is not built yet), and with the span between the logic's two counts read at its lowest and at its highest. model.bandwidth_mhz is the evaluated bandwidth nearest a limit of the row (or farthest past one), model.bandwidth_low_mhz and model.bandwidth_high_mhz are the lowest and highest, and model.phase_margin_deg is the lowest margin.

Loop delay
~~~~~~~~~~

A decision moves the fine code on the reference edge after its compare, and the new code first acts on the compare after that. D is the delay from the compare whose decision it is to the compares whose phase the new code moves, in reference periods, with the code's effect taken as an ideal step of the DCO's frequency:

    D = 1 + (t_s - t_c) / T_ref

t_c is the deciding compare, the DTC's output edge one reference period before the edge on which the code moves. t_s is the time at which an ideal step of the frequency, of the size that the new code finally gives, would leave the ring's later edges where the code leaves them. The 1 is the interval that follows the step, since a step at a compare first moves the phase at the next one. A code that took effect the instant the logic issued it would give D = 2 less the DTC's delay over T_ref.

The bench measures t_s on transistors at each corner and lock line. The ring runs with its bias, fine DAC and first-gate tap loads from zero supply at the line's band, 8 codes below its lock code. The code steps to 8 codes above the lock code at 9 ns and back at 15 ns, each time as the logic moves its bits on a reference edge: 61 ps after the reference's mid-swing crossing (1 ps in the input bridge, d_cosim's 20 ps and pll_cosim's 40 ps) and then over the kit buffer's measured edge behind its measured output resistance. A second run holds the code, and every tap edge of the step run is taken against the same edge of the held run, which cancels what the bias and ring are still settling at slow. From 2.5 ns after each step the shifts lie on a line again, and the crossing of that line with the one before it is t_s. The lines' slopes give the two steps' frequency changes, and with the held run's frequency over its last window they give the local fine gain. Two single-code runs started from zero supply cannot give it as closely, because a held ring's period still drifts by about 1e-4 between 8 and 25 ns at slow (held runs of the deck at slow), some 2% of a 16-code step, and their local gains were 1 to 7% off the steps' at tt and slow (runs tt_2 and slow_2 against tt_3 and slow_3). t_c takes the DTC's delay at code 0, which the integer words of 4.0, 4.5 and 5.0 GHz hold. The ring edge that ends the divider's count leads the compare by the divider's edge delay (65 to 126 ps in the loop bench), which would add 0.016 to 0.031 to D and is left out. Each line's L(z) takes the mean D of its two steps (model.loop_delay_40_cycles, 45 and 50), and model.loop_delay_cycles is the largest of the three.

Gain that the logic finds
~~~~~~~~~~~~~~~~~~~~~~~~~

The cold start counts the found band over 144 reference cycles at fine codes 0 and 255, places the fine preset on the bent fine curve between them and sets found_gain from the chord, corrected to the local gain at the preset by the shape term (rtl/fine_gain.sv, described in the logic document, section Fine preset and tracking gain). mayvane.model.logic_gain does the same integer arithmetic, and tests/test_rtl_cold.py holds it equal to the RTL's preset and found_gain over the Icarus cold starts. For L(z) the bench takes each window's count from the held frequencies of the lock band at codes 0 and 255 (144 T_ref f / 2 steps of two DCO cycles), read as the whole count below or above it as the window falls against the DCO's cycles. The span between the two is lowest with the low count read above and the high one below, and highest the other way round, and each gives the logic's preset and found_gain. model.count_error_40_pct, count_error_45_pct and count_error_50_pct are the span's bound of two counts, in percent of the span.

The chord is read from held runs because single-code runs, read about 1 ns after the band steps from band 63, ran 0.28 to 0.55% fast against held runs of the same codes, by an amount that moves with the code (see the note on the fine-gain chord and single-code runs). The single-code runs still serve the choice of the band.

Fine shape
~~~~~~~~~~

The logic takes the local gain at code c as 1 + s (c - 127.5) / 128 times the chord from code 0 to 255, with one constant s for every corner and frequency (SHAPE in rtl/fine_gain.sv, -0.083). Such a curve lies s ((c - 127.5)^2 - 127.5^2) / 256 chord steps off the chord, so the bench fits s at each line by least squares from where the fine step's two held frequencies lie against the chord of the held ends (model.fine_shape_40, 45 and 50), and model.fine_shape is their mean. model.shape_fit_error_XX_pct is the error of the chord corrected by the corner's s at the lock code, and model.shape_error_XX_pct that of the chord corrected by the logic's s at the logic's preset with exact counts, which is what the loop gets. XX is 40, 45 or 50 for 4.0, 4.5 and 5.0 GHz.

Upsets in lock
--------------

The upset runs use the tracking run's deck and registers with +events=1, so the log gives every lock, unlock and loss that the logic declares. Lock is declared near edge 133 after the release of reset, and a run whose logic has not declared lock before its upset fails the bench.

A band flip sets +flip_at=200 and +flip_mask, which XORs the mask into the logic's band register 5 ps after reference edge 200. The register keeps the flipped value until the logic writes the band again, as an upset of its flip-flops would. The band MSB (mask 32) and bit 0 (mask 1) are each flipped with the divider's releases after the upset at -0.5, 0 and +0.5 DCO period (restart_error), which makes six runs. A phase hit steps the DCO's excess phase by 200 ps either way (hit_cycles = +/-200 ps x fc, positive early) 100 ps after reference edge 400, and again after edge 200. The start's own pull-in from 10 ps ends with climbs of the logic's phase ladder near edge 40, before lock is declared, so the hits at edge 200 meet a ladder whose last climb had one of their signs. The declared lock clears that climb from the ladder's memory (logic document, section Phase hits).

Each run follows the upset for 1.2 us and 84 compares more. Its time back is from the upset to the first compare after it from which every mean of 20 compares, ending there or later, stays within 5 ps, with 64 compares after it and no compare in any of those windows taken while the divider is held (the deck's lag there is only the restart error). A run that does not settle in its span prints no time, so the worst figure of its row is missing and the row fails.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Cases
   * - model.relock_msb_release_m050_ns, 000, 050 and model.relock_bit0_release_m050_ns, 000, 050
     - band MSB and bit-0 flips at release phases of -0.5, 0 and +0.5 DCO period
   * - model.relock_ns (row relock, at most 1000 ns)
     - the worst of the six flips
   * - model.phase_hit_early_ns, phase_hit_late_ns, phase_hit_early_soon_ns, phase_hit_late_soon_ns
     - 200 ps hits early and late at edge 400, and at edge 200
   * - model.phase_hit_ns (the project's row phase_hit, at most 1000 ns)
     - the worst of the four hits
   * - model.phase_hit_losses and one for each hit, phase_hit_early_losses and so on
     - losses that the logic declared from the hit to the end of the run

Cold start
----------

A cold run sets +cold=1, so the logic runs its own sequence from the release of reset, 2.01 ns into the deck. It waits 64 cycles for the bias, searches the bands (six SAR steps and the nearer of the last two bands, 18 cycles a step, counting at fine code 128), counts 144 cycles at each of fine codes 0 and 255 to set the fine preset and found_gain, releases the divider and runs gears 0, 1 and 2 for 48 cycles each before tracking. The deck runs to 2.9 us at N.f = 16.0, 18.25 and 20.0, and a run that has not locked with its confirming compares by then, or whose logic has not reached tracking, is run again to 3.5 us. Each word is run at three release phases (start_error of -0.5, 0 and +0.5 DCO periods, the span that the blocks bench's divider_release row allows, with upset_time past the run's end so that the release takes start_error; see the note on cold starts blind to their release phase) and three count phases (count_phase of 0, 2/3 and 4/3 DCO cycles against the counter's step of two), which makes 27 runs a corner. G is round(1 / (fc dtc_lsb)) at each word, and track_gain, which the logic uses only when the counts do not rise with the code, is the one of the 4.5 GHz line.

Lock is reached at the first compare from which every mean error over 20 compares ending there or later is within 5 ps, the mean phase error that the specification's lock rows hold, and from which no single error exceeds 10 ps, the bound of the project's own lock_max_error row. At least 64 compares must follow it in the run. A run that has not locked 64 compares before its end, or whose logic has not reached tracking, fails the bench.

The cold-lock time of a run is the time of that compare after the release of reset, plus the bias's settling time from power-up. Adding the settling time counts the lock as if reset were released only once the bias had settled, which is the longer of the two readings, since the sequencer's wait of 256 ns covers it otherwise. A settling time beyond that wait fails the bench, because the model's search would then count a DCO whose bias has not settled. model.cold_lock_ns is the largest over the 27 runs, and model.cold_lock_16_ns, cold_lock_1825_ns and cold_lock_20_ns are the largest at each word.

Fractional spur
---------------

The row spur (model.spur_dbc, at most -35 dBc) is the worst line of the output clock at a multiple of a word's fractional offset, after the DTC calibration has settled, over the words from 1/64 to 1/4 off each integer from 16 to 20. Every word of the sweep is predicted from its residue pattern, the DTC's law measured on transistors and the loop's linear response, and the model runs with the calibration on at 19 + 1/64, 19 + 63/64 and the word predicted worst. benches/model/spur.py holds the bench's part and mayvane/spur.py the arithmetic.

A phase that moves the output's edges by a sinusoid of peak A seconds puts a line of 20 log10(pi f A) dBc on either side of a carrier f, so 1.13 ps at 5 GHz is -35 dBc. A word N + k / 2^16 repeats its residue every P = 2^16 / gcd(k, 2^16) reference cycles, and its lines lie at j f_ref / P for j = 1 to P / 2. A word 63/64 off an integer is 1/64 from the next, so its first line is at f_ref / 64 like that of a word 1/64 off.

DTC law
~~~~~~~

One transient (benches/model/spur_dtc.sp) runs the dtc bench's own circuit, the DTC with its bias, the divider's release stage and the detector on its output, with the reference through its kit buffer and the code bits behind the kit buffer's measured edge and resistance. It holds code 255 for 24 cycles (96 ns) from power-up while the switched-capacitor reference settles (26 to 62 ns to within 1 ps over the dtc bench's corners), and the last three of those delays must agree within 0.05 ps. A settled start from settle runs of this deck, as the other DTC decks of the bench take it, would cost at least as much as the warm-up, since each settle run spends a dozen cycles or more from power-up. It then takes one code a cycle: 0, every single bit, every bit but one, 63 and 255 (19 codes). A binary bank adds its bits' delays to first order, so a least-squares fit of

    d(c) = d0 + lsb c + sum of e_i b_i + s x^2 + k x^3 + n exp(-c / 12),   x = c / 255

gives every code from the bits' weights at both ends of the range and a bow in the code. The knee term takes the first steps, which are up to 4% short at slow (see the note on the DTC steps compressed at low codes). The model deck takes the twelve terms as its dtc_ parameters.

Against the dtc bench's full sweep at tt (dtc bench run of commit bfb151e at tt, schematic, 256 codes one a cycle, the same circuit) the law from the 19 codes of model bench run tt_2 below is within 0.148 ps at every code, 0.058 ps rms, and within 0.084 ps (0.033 ps rms) once a straight line and a square in the code are taken out, which the calibration does. It misses a bump of about 0.1 ps in the sweep over codes 190 to 210, and the history of the code: the sweep steps one code a cycle while the law's codes and the loop's jump, and the dtc bench's jump error at tt is 0.148 ps. The fitted law passes within 0.014 to 0.035 ps of the 19 delays it is fitted to (model.spur_table_residual_ps).

Predictions
~~~~~~~~~~~

The sweep takes the words in steps of 1/128 from 1/64 to 1/4 off each integer, 248 words whose residues repeat within 128 cycles, so their lines lie at least 1.95 MHz apart. The same predictions in steps of 1/256 and 1/512, made with the dtc bench's full sweep at tt as the table (scratch), gave a worst line within 0.2 dB of the steps of 1/128.

For each word the codes of one residue period are formed as rtl/modulator.sv forms them, round(G (1 - r) + H r (1 - r)) with its integer arithmetic, and the error of each compare is d(code) - (1 - r) T_v, T_v being the DCO period. G and H are where the sign LMS of rtl/dtc_lms.sv comes to rest in the linear loop: the error that the detector sees is this error through 1 / (1 + L), and the calibration rests where that no longer correlates with its regressors, 1/2 - r and r (1 - r) - 1/6. G is held to 32 to 255 codes and H to -16 to 16, as the LMS holds them, and a term that comes to rest on its rail leaves the other to rest alone. The error's lines are carried to the output by |L / (1 + L)|, with L(z) at sigma_t of 1.6 and 2.9 ps and the track_gain, local fine gain and loop delay of the lock line nearest the word, and the larger of the two is kept for each line.

Model runs
~~~~~~~~~~

Each run starts the loop deck in tracking at the band whose fitted fine code for fc lies nearest 128, with track_gain from the local fine gain of the nearest lock line, the port gain round(255 / (fc (d(255) - d(0)))), +lms=1 and the register reads every 64 edges. The calibration has 1024 tracking cycles to settle, and the window that follows holds at least two residue periods and 256 cycles. The output's phase over the window is sampled eight times a reference period, and a parabola and a sinusoid at every line are fitted together, so that a drift over the window does not leak into the lowest line. G and H are the DTC_GAIN and DTC_SQUARE reads in the window, and a run prints when the CALIBRATION register first read settled.

The model has no timing noise, so its bang-bang limit cycle locks to the residue pattern and adds to some lines what the linear loop does not predict, and the sign LMS wanders with it (see the note on the spur of the noiseless model against its linear prediction). The most by which a run exceeds its prediction at the line predicted worst is therefore added, as an amplitude, to the worst line of every prediction, and model.spur_dbc is the worst of those and of the runs' own worst lines. model.spur_N_K_D_dbc, spur_N_K_D_gain and spur_N_K_D_square are each run's worst line and its mean G and H (codes) at N + K / D, and model.spur_excess_ps is the excess.

Spur results
~~~~~~~~~~~~

The figures below are model figures with the DTC's law from the schematic, from model bench runs tt_2, slow_3 and fast_1 of merge commit 995c5c9. G and H are the calibration's own values, the means of its register reads over each run's window.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - DTC law: delay at code 0 (ps), line (ps a code)
     - 141.57, 1.5710
     - 177.44, 1.9061
     - 127.12, 1.4704
   * - largest residual of the law at its 19 codes (ps)
     - 0.0135
     - 0.0292
     - 0.0345
   * - run at 19 + 1/64: worst line (dBc), G, H
     - -49.28, 134.57, -1.54
     - -51.23, 110.20, 0.39
     - -49.52, 143.39, -1.97
   * - run at 19 + 63/64: worst line (dBc), G, H
     - -39.73, 127.63, -1.66
     - -53.60, 104.96, -0.13
     - -44.62, 135.76, -0.39
   * - word predicted worst and its run: worst line (dBc), G, H
     - 17 + 111/128: -42.95, 142.91, -0.75
     - 19 + 27/128: -43.85, 109.42, 0.57
     - 19 + 17/128: -44.83, 142.51, -0.74
   * - worst prediction before the excess (dBc)
     - -41.52 at 17 + 111/128
     - -39.83 at 19 + 27/128
     - -42.35 at 19 + 17/128
   * - excess carried to the predictions (ps)
     - 0.518
     - 0.081
     - 0.087
   * - model.spur_dbc (row: at most -35)
     - -36.10 (met)
     - -38.84 (met)
     - -40.98 (met)
   * - CPU of the DTC run, of the three model runs (s)
     - 90, 91
     - 76, 99
     - 116, 89

No model run declared a loss. CALIBRATION first read settled 580 to 836 edges into eight of the nine runs, but at fast the run at 19 + 1/64 never read settled in its 1282 cycles, while G stayed within 143.29 to 143.54 and H within -2.23 to -1.69 over its window. At fast the run at 19 + 63/64 had its worst line at 3.906 MHz (-44.62 dBc), away from the line predicted worst (35.156 MHz), so its excess there is not carried to the predictions.

With the fault dtc_bank_weight planted in a scratch copy of merge commit 995c5c9 (bit 6 of the bank at 120 fF), the model bench at tt measured code 64 6.2 ps shorter than the clean design does (bit 6 4.6 ps below its share of the fitted line), predicted -30.03 dBc at 18 + 63/64, and its runs gave -24.94, -23.90 and -23.02 dBc at 19 + 1/64, 19 + 63/64 and 18 + 63/64, with H on its rail and cal_fail set at the last two, so model.spur_dbc read -23.02 dBc and the row failed.

Results
-------

With the fine gain counted at codes 0 and 255 and read from held runs, the model bench run tt_5 (tt only, schematic parameters, model figures) gave a bandwidth of 3.604 to 6.322 MHz with a margin of at least 57.93 deg, the logic's corrected gain -0.54 to -0.20% off the local gain with a fitted s of -0.0787 to -0.0806, count bounds of 1.49 to 1.89%, D of 2.082 to 2.094, relock at most 439.9 ns, phase hits back in 427.9 to 435.9 ns (the hits at edge 200 included), cold lock at most 2577.4 ns over 27 starts whose release phases now act, and 1337 CPU-s. The same logic with the spur runs added gave the figures below in model bench runs tt_2, slow_3 and fast_1 of merge commit 995c5c9 (schematic parameters, model figures, on a machine shared with other benches).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - model.bandwidth_mhz, lowest to highest (row: 3.5 to 6.5): met for sigma_t of 1.6 to 2.9 ps (assumed); not yet shown at the detector's jitter, which waits for the jitter budget
     - 3.609 to 6.309
     - 3.612 to 6.363
     - 3.607 to 6.316
   * - model.phase_margin_deg (row: at least 50): met for sigma_t of 1.6 to 2.9 ps (assumed); not yet shown at the detector's jitter, which waits for the jitter budget
     - 57.90
     - 57.66
     - 58.10
   * - fitted fine shape s, corrected gain off the local gain at 4.0, 4.5, 5.0 GHz (%)
     - -0.0799; -0.34, -0.38, -0.20
     - -0.0928; -0.23, -0.19, +0.54
     - -0.0753; -0.41, -0.58, -0.46
   * - span's count bound at 4.0, 4.5, 5.0 GHz (%)
     - 1.90, 1.69, 1.49
     - 1.81, 1.62, 1.49
     - 1.89, 1.70, 1.52
   * - loop delay D, largest
     - 2.092
     - 2.147
     - 2.060
   * - DTC LSB, detector offset, metastable window (ps)
     - 1.565, 0.007, 2.58
     - 1.903, -0.579, 10.23
     - 1.465, 0.431, 0.57
   * - model.relock_ns (row: at most 1000)
     - 567.9 (met)
     - 595.9 (met)
     - 439.9 (met)
   * - model.phase_hit_ns (own row: at most 1000), losses
     - 427.9 (met), 0
     - 427.9 (met), 0
     - 435.9 (met), 0
   * - model.cold_lock_ns (row: at most 3000)
     - 2625.4 (met)
     - 2628.4 (met)
     - 2749.4 (met)
   * - model.spur_dbc (row: at most -35)
     - -36.10 (met)
     - -38.84 (met)
     - -40.98 (met)
   * - ngspice CPU (s): transistor runs, spur, 10 upset runs, 27 cold runs, whole bench
     - 1036, 181, 142, 454, 1818
     - 789, 175, 167, 462, 1596
     - 982, 205, 147, 542, 1880

The table below is from the runs before these changes. Its marks of met and missed for bandwidth and phase margin are judged over the same assumed sigma_t window of 1.6 to 2.9 ps.

Measured parameters are from the schematic, the other figures from the model, each from the model bench runs tt_4, slow_4 and fast_4 of the previous logic (`signoff sim signoff/mayvane.toml model --corner CORNER`), made on a machine shared with other benches.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - band, fine code at 4.0 GHz
     - 28, 116
     - 10, 83
     - 63, 115
   * - band, fine code at 4.5 GHz
     - 23, 140
     - 7, 93
     - 53, 105
   * - band, fine code at 5.0 GHz
     - 18, 91
     - 5, 162
     - 46, 134
   * - local fine gain at 4.0, 4.5, 5.0 GHz from the fine step (% a code)
     - 0.0364, 0.0354, 0.0375
     - 0.0388, 0.0384, 0.0356
     - 0.0365, 0.0369, 0.0359
   * - local over chord gain at 4.0, 4.5, 5.0 GHz
     - 1.045, 0.985, 0.989
     - 1.020, 1.011, 0.999
     - 1.013, 1.020, 0.972
   * - fine shape s, fitted (model.fine_shape; the logic holds -0.14)
     - -0.024
     - -0.038
     - -0.140
   * - corrected gain with the fitted s at 4.0, 4.5, 5.0 GHz (%)
     - -4.10, +1.27, +1.81
     - -0.61, -0.06, -0.88
     - +0.15, +0.47, +2.21
   * - corrected gain with the logic's s at its preset (%)
     - -3.31, -0.18, +4.90
     - +2.70, +2.25, -4.23
     - -0.17, +0.15, +2.22
   * - span's count bound at 4.0, 4.5, 5.0 GHz (%)
     - 2.60, 2.24, 1.91
     - 2.37, 2.12, 2.03
     - 2.51, 2.22, 1.96
   * - found_gain over the cases (2^-12 code)
     - 515 to 590
     - 503 to 611
     - 548 to 567
   * - loop delay D at 4.0, 4.5, 5.0 GHz, mean of up and down
     - 2.094, 2.097, 2.093
     - 2.139, 2.142, 2.145
     - 2.058, 2.060, 2.066
   * - D of the up and down steps at 4.5 GHz
     - 2.104, 2.089
     - 2.175, 2.109
     - 2.064, 2.056
   * - bandwidth, lowest to highest (MHz)
     - 3.472 to 6.543
     - 3.513 to 6.682
     - 3.549 to 6.274
   * - model.bandwidth_mhz (row: 3.5 to 6.5)
     - 6.543 (missed)
     - 6.682 (missed)
     - 3.549 (met)
   * - model.phase_margin_deg (row: at least 50)
     - 57.20 (met)
     - 57.20 (met)
     - 57.72 (met)
   * - DCO fit, largest error against the bench's single-code runs (%)
     - -0.440 (band 28, code 32)
     - -1.064 (band 6, code 0)
     - -0.166 (band 46, code 224)
   * - DTC delay at code 0, LSB (ps)
     - 108.17, 1.654
     - 145.33, 2.121
     - 81.69, 1.306
   * - detector offset, metastable window (ps)
     - -0.118, 4.85
     - -0.833, 10.39
     - 0.447, 0.57
   * - bias settling from power-up, slowest of i_fine, i_unit, i_dtc (ns)
     - 2.35
     - 1.32
     - 2.39
   * - tracking run: first compare, mean and largest of the last 32 (ps)
     - -9.79, -0.333, 1.40
     - -9.31, -0.756, 2.16
     - -8.98, 0.477, 1.70
   * - relock after a band MSB flip, release -0.5, 0, +0.5 DCO period (ns)
     - 215.9, 171.9, 215.9
     - 215.9, 171.9, 211.9
     - 207.9, 171.9, 347.9
   * - relock after a bit-0 flip, release -0.5, 0, +0.5 DCO period (ns)
     - 439.9, 395.9, 439.9
     - 439.9, 395.9, 435.9
     - 431.9, 395.9, 571.9
   * - model.relock_ns (row: at most 1000)
     - 439.9 (met)
     - 439.9 (met)
     - 571.9 (met)
   * - phase hit of 200 ps early, late at edge 400 (ns)
     - 403.9, 423.9
     - 415.9, 407.9
     - 431.9, 415.9
   * - phase hit of 200 ps early, late at edge 200 (ns)
     - 407.9, 799.9
     - 843.9, 403.9
     - 439.9, 835.9
   * - model.phase_hit_ns (own row: at most 1000), losses
     - 799.9 (met), 0
     - 843.9 (met), 0
     - 835.9 (met), 0
   * - cold lock at 16.0, 18.25, 20.0, worst of 9 runs each (ns)
     - 2457.3, 2461.3, 2449.3
     - 2480.3, 2480.3, 2496.3
     - 2529.4, 2525.4, 2445.4
   * - model.cold_lock_ns (row: at most 3000)
     - 2461.3 (met)
     - 2496.3 (met)
     - 2529.4 (met)
   * - ngspice CPU (s): transistor runs, 10 upset runs, 27 cold runs, whole bench
     - 749, 122, 450, 1325
     - 782, 116, 437, 1339
     - 673, 115, 439, 1231

The bandwidth row is missed at tt and slow. With the counts of 144 cycles the span is read within 1.9 to 2.6%, and the found_gain steps are 0.2%, but the logic's one shape constant leaves the corrected gain up to 4.9% off at tt and 4.2% at slow, where the sigma_t window leaves about -4% to +3.5% (see the note on the bandwidth out of its window with one fine-shape constant). The phase margin is lowest at sigma_t = 2.9 ps with the span counted high, where the integral zero sits closest to the crossover. D lies 0.06 to 0.15 above 2. The ideal steps fall 0.13 to 0.85 ns after the reference edge on which the logic moves the bits, and the falling step is 0.01 to 0.11 of a period faster than the rising one, most across a major carry (the 5.0 GHz step at fast crosses 127 to 128).

Every flip relocked after one loss, and no phase hit declared a loss. A hit at edge 200 with the sign of the start's last ladder climb integrates at the gear's own Ki and overshoots the other way (to -184 ps at tt) before a second climb brings it back, which takes 800 to 844 ns, against 404 to 432 ns for the hits at edge 400. The cold starts lock 2436 to 2530 ns after reset, in gear 2 and before tracking starts at 2632 ns, so the time is set by the sequence. In an earlier run at slow one cold start was not locked by 3.3 us (see the note on the cold start at slow past its lock time).

In the three bench runs the mean error of the tracking run over its last 32 compares sits within 0.4 ps of the detector offset measured at that corner, which is where a bang-bang loop settles, with the DTC's rounding of G (1 - r) on top.

Running by hand
---------------

After `make build`, `ngspice -b benches/model/loop.sp` from the project root runs the tracking deck with the parameters written in it (the tt values of the model bench run of this revision) and writes build/model_loop.raw. With "+cold=1" added to sim_args and the stop time of the .tran line raised to 3500n, the same deck runs a cold start at N.f = 18.25. The bench's own copies with the corner's parameters are model_loop.sp, one relock_*.sp or phase_hit_*.sp for each upset and one cold_*.sp for each cold run in its run folder, and run there the same way. The fine-step decks are step_*.sp and held_*.sp in its dco folder. The bench plots the tracking run into model_lock.png and the slowest cold run into model_cold.png in its run folder.
