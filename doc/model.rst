Phase-domain model
==================

The model closes the loop of the RTL around behavioural parts that carry phase, not waveforms. The DCO integrates its frequency into excess phase, and the divider advances a phase threshold once a reference cycle, so the deck has one divider event a reference cycle where a waveform model has one every DCO cycle. Its parameters are measured on transistors at the same corner by the model bench (benches/model), which then runs the deck in tracking and from a cold start and evaluates the linearised loop. The deck is benches/model/loop.sp.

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
     - T = (period_base + sum of band_weight_i b_i + band_bend2 y^2 + band_bend3 y^3 + band_bend4 y^4) (1 + fine_slope u + fine_curve u^2 + fine_cube u^3), with b_i the band bits, y = band / 63 and u = (fine - 128) / 128, and dx/dt = 1 / T - fc on V(phase)
   * - Counter
     - behavioural sources, one a bit, XSPICE adc_bridge and d_dff clocked 300 ps after the reference (ref_rt)
     - count = floor((fc t + x + count_phase) / 2) modulo 64, so count_phase places the DCO's cycles against the counter's sampling
   * - Divider
     - behavioural sources on a master and a slave capacitor
     - Theta <- Theta + 16 + p - N.f once a cycle, 1.5 ns before the reference edge, with the p then present (read late in the interval that it sets, as on transistors)
   * - Release
     - XSPICE d_dff on div_rst, clocked by the reference
     - while it holds, Theta <- x + fc (tau + start_error), so the first free compare is start_error off
   * - DTC
     - XSPICE d_dff code register (100 ps clock to output) and a behavioural source
     - tau = dtc_delay + dtc_lsb x code, the code taken on the reference edge and used at the next compare
   * - Detector
     - behavioural comparator, XSPICE adc_bridge and d_dff (200 ps clock to output)
     - lag = (Theta - x) / fc - tau, and q = 1 when lag < detector_offset, sampled on the reference edge
   * - Logic
     - RTL in Icarus through d_cosim (build/rtl/pll_cosim.vvp), delay=20p
     - +cold=1 in sim_args runs the cold start (bias wait, band search, fine gain, gears of 64 cycles), +cold=0 the preset path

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
   * - fine code and frequency
     - the code on the straight line between the lock band's single-code runs at 32 and 224, run on its own with the divider, counter and clock buffer on the DCO's tap, and moved once by the chord's slope when it is more than a step off
   * - fine_gain
     - single-code runs 8 codes either side of the lock code
   * - band_gain
     - the neighbouring bands at codes 0 and 255, taken linear in period to the lock code
   * - chord of the gain normalisation
     - single-code runs at fine codes 32 and 224 of the lock band
   * - DCO fit (period_base, band_weight_i, band_bend2 to 4, fine_slope, fine_curve, fine_cube)
     - least squares over the 64 bands at code 128 for the band terms. For the fine terms, a cubic in u through each lock band's single-code runs (codes 0, 32, 224 and 255, the lock code and 8 codes either side), scaled to 1 at code 128, with the three lock bands' coefficients averaged
   * - dtc_delay, dtc_lsb
     - one DTC run at codes 0, 32, 64, 96, 128 and 160 with the detector and the release cell as load, straight line through the delays
   * - detector_offset, metastable window
     - the detector clocked by the DTC at code 0, data swept 13 points over +/-30 ps and 11 points across the balance, as the dtc bench does with more points
   * - bias settling
     - the bias from power-up (benches/model/bias_startup.sp), with the supply ramped from zero in 1 ns and en tied high, into the ring's fine diode, the fine DAC at code 128 and the DTC's diode. The largest of the times that i_fine, i_unit and i_dtc take to settle within 1%, from the supply's midpoint

The bench prints the largest error of the DCO fit against every transistor run that it made (model.dco_fit_error_pct). The tracking run is at N.f = 18.25 (4.5625 GHz) on the 4.5 GHz band, started in the tracking gear from the fine code at which the fit gives fc, with its six fraction bits, and 10 ps early (start_error = -10 ps) at the release. The DTC gain G is round(1 / (fc dtc_lsb)), and track_gain comes from the local fine gain.

Linearised loop
---------------

A detector with output +/-1 and Gaussian timing noise sigma_t linearises to Kbb = sqrt(2/pi) / sigma_t. The open loop is

    L(z) = Kbb (Kp + Ki / (1 - 1/z)) (K_DCO T_ref / f) z^-D / (1 - 1/z)

with Kp = track_gain / 4096 LSB and Ki = Kp / 32 from rtl/loop_filter.sv. The logic takes the decision of a compare on the next reference edge and moves the fine code then, and that code acts over the whole interval up to the compare after, so D = 2 reference cycles. The closed-loop bandwidth is where ``|L / (1 + L)|`` falls 3 dB below its low-frequency value, and the phase margin is 180 degrees plus the phase of L where |L| = 1. mayvane/model.py holds this arithmetic, and the bias bench's error transfer uses the same code with its own constants.

The cold start sets the tracking gain from two 32-cycle counts at fine codes 32 and 224 (rtl/fine_gain.sv). For L(z) the bench takes track_gain as round(64 x 5e-5 / (K_meas / f)), with K_meas the fine gain that those counts give at the lock band. The counter reads the DCO in steps of two cycles, so each count is within one step of the truth and their difference within two, which is taken as the worst count error, about 9 to 12% of a difference of about 17 to 21 steps. The loop is evaluated at the local fine gain with track_gain from the chord measured at codes 32 and 224 at both signs of the count error, at sigma_t = 1.6 and 2.9 ps (both ends of the window that the loop is designed for, because the jitter budget that gives sigma_t at each corner is not built yet), and at 4.0, 4.5 and 5.0 GHz.

model.bandwidth_mhz is the evaluated bandwidth nearest a limit of the row (or farthest past one), model.bandwidth_low_mhz and model.bandwidth_high_mhz are the lowest and highest, and model.phase_margin_deg is the lowest margin.

Cold start
----------

A cold run sets +cold=1, so the logic runs its own sequence from the release of reset, 2.01 ns into the deck. It waits 64 cycles for the bias, searches the bands (six SAR steps and the nearer of the last two bands, 18 cycles a step, counting at fine code 128), counts 32 cycles at each of fine codes 32 and 224 to set the fine preset and found_gain, releases the divider and runs gears 0, 1 and 2 for 64 cycles each before tracking. The deck runs to 3.3 us at N.f = 16.0, 18.25 and 20.0. Each word is run at three release phases (start_error of -0.5, 0 and +0.5 DCO periods, the span that the blocks bench's divider_release row allows) and three count phases (count_phase of 0, 2/3 and 4/3 DCO cycles against the counter's step of two), which makes 27 runs a corner. G is round(1 / (fc dtc_lsb)) at each word, and track_gain, which the logic uses only when the counts do not rise with the code, is the one of the 4.5 GHz line.

Lock is reached at the first compare from which every mean error over 20 compares ending there or later is within 5 ps, the mean phase error that the specification's lock rows hold, and from which no single error exceeds 10 ps, the bound of the project's own lock_max_error row. At least 64 compares must follow it in the run. A run that has not locked 64 compares before its end, or whose logic has not reached tracking, fails the bench.

The cold-lock time of a run is the time of that compare after the release of reset, plus the bias's settling time from power-up. Adding the settling time counts the lock as if reset were released only once the bias had settled, which is the longer of the two readings, since the sequencer's wait of 256 ns covers it otherwise. A settling time beyond that wait fails the bench, because the model's search would then count a DCO whose bias has not settled. model.cold_lock_ns is the largest over the 27 runs, and model.cold_lock_16_ns, cold_lock_1825_ns and cold_lock_20_ns are the largest at each word.

Results
-------

Measured parameters are from the schematic, the other figures from the model, each from the model bench run of this revision at that corner (`signoff sim signoff/mayvane.toml model --corner CORNER`).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - band, fine code at 4.0 GHz
     - 29, 140
     - 11, 164
     - 63, 64
   * - band, fine code at 4.5 GHz
     - 23, 103
     - 7, 85
     - 55, 126
   * - band, fine code at 5.0 GHz
     - 19, 131
     - 5, 164
     - 47, 124
   * - local fine gain at 4.0, 4.5, 5.0 GHz (% a code)
     - 0.0334, 0.0354, 0.0346
     - 0.0327, 0.0358, 0.0334
     - 0.0364, 0.0347, 0.0350
   * - band gain at 4.0, 4.5, 5.0 GHz (% a band)
     - -2.13, -2.29, -2.62
     - -3.60, -3.82, -4.42
     - -1.13, -1.27, -1.41
   * - DCO fit, largest error against the bench's transistor runs (%)
     - +0.104 (band 0, code 128)
     - -0.371 (band 3, code 255)
     - +0.132 (band 1, code 128)
   * - DTC delay at code 0, LSB (ps)
     - 108.17, 1.654
     - 145.33, 2.121
     - 81.69, 1.306
   * - detector offset, metastable window (ps)
     - -0.118, 4.85
     - -0.833, 10.40
     - 0.451, 0.58
   * - bias settling from power-up, i_fine, i_unit, i_dtc (ns)
     - 0.50, 1.78, 0.56
     - 0.67, 2.38, 0.56
     - 0.50, 1.40, 0.55
   * - worst count error (%)
     - 9.5 to 12.0
     - 9.5 to 12.1
     - 9.4 to 11.5
   * - track_gain over the cases
     - 8 to 11
     - 8 to 11
     - 8 to 10
   * - bandwidth, lowest to highest (MHz)
     - 3.137 to 7.089
     - 3.093 to 6.953
     - 3.235 to 7.036
   * - model.bandwidth_mhz (row: 3.5 to 6.5)
     - 7.089 (missed)
     - 6.953 (missed)
     - 7.036 (missed)
   * - model.phase_margin_deg (row: at least 50)
     - 55.58 (met)
     - 55.28 (met)
     - 56.22 (met)
   * - tracking run: first compare, mean and largest of the last 32 (ps)
     - -8.41, -0.101, 1.45
     - -9.14, -0.766, 2.29
     - -8.96, 0.494, 1.30
   * - compares until the error stays within 2 ps plus one DTC LSB
     - 10
     - 22
     - 20
   * - cold start: band found at 16.0, 18.25, 20.0
     - 29, 23, 19
     - 11, 7, 5
     - 63, 54, 47
   * - cold start: fine code at the release at 16.0, 18.25, 20.0
     - 144, 143 to 153, 132
     - 167 to 176, 133 to 143, 169 to 178
     - 64 to 65, 128 to 137, 123 to 128
   * - cold start: compares from the release to lock
     - 127 to 137
     - 125 to 148
     - 125 to 154
   * - cold lock at 16.0, 18.25, 20.0, worst of 9 runs each (ns)
     - 1628.8, 1624.8, 1656.8
     - 1633.4, 1673.4, 1701.4
     - 1724.4, 1708.4, 1708.4
   * - model.cold_lock_ns (row: at most 3000)
     - 1656.8 (met)
     - 1701.4 (met)
     - 1724.4 (met)
   * - ngspice CPU (s), transistor runs, the 27 cold runs and whole bench
     - 619, 378, 1001
     - 728, 386, 1117
     - 1516, 335, 1853

In the three bench runs the mean error of the tracking run over its last 32 compares sits within 0.05 ps of the detector offset measured at that corner, which is where a bang-bang loop settles. The limit cycle moves that mean by about 0.1 ps with small changes of the parameters (the deck run by hand with the rounded tt values gave -0.01 ps). The four-compare pattern left in lock is the DTC's rounding of G (1 - r) and the difference between G dtc_lsb and 1 / fc.

The bandwidth row is missed at every corner. The sigma_t window alone spans 1.81 to 1 in loop gain against the 1.86 to 1 that the row allows, so with an exact normalisation (Kp K_DCO / f = 5e-5) the loop would span 3.62 to 6.16 MHz, but the count error and track_gain's step of 1/64 LSB (about 11% at track_gain 9) move the ends by 12 to 18% more. The phase margin is lowest at sigma_t = 2.9 ps with the count error high, where the integral zero sits closest to the crossover.

The cold-lock row is met at every corner with about 1.3 us to spare. At 16.0 and 20.0 the search kept, at every corner, the band that the bench's transistor code search chose for 4.0 and 5.0 GHz. At 18.25 it kept the 4.5 GHz band at tt and slow and the next faster band at fast (54 against 55), since 4.5625 GHz lies 1.4% above 4.5 GHz and a band step there is 1.3%.

The time is set mostly by the sequence. The divider is released about 1.11 us after reset. Gear 0's limit cycle (up to about 140 ps, with the fine code swinging about 50 codes either side of the preset) and gear 1's (up to about 20 ps) keep single errors above 10 ps until gear 2 starts, 128 compares after the release, at about 1.62 us. The slowest runs, 1.66 to 1.72 us, are those in which the handover from gear 1 to gear 2, where the integrator is loaded with its mean over the last 16 cycles, leaves an error of 12 to 18 ps that gear 2 takes 20 to 25 compares to bring within 10 ps. Tracking starts 1.88 us after reset in every run. The bias settles within 2.4 ns, far inside the sequencer's wait of 256 ns.

Running by hand
---------------

After `make build`, `ngspice -b benches/model/loop.sp` from the project root runs the tracking deck with the parameters written in it (the tt values of the model bench run of this revision) and writes build/model_loop.raw. With "+cold=1" added to sim_args and the stop time of the .tran line raised to 3300n, the same deck runs a cold start at N.f = 18.25. The bench's own copies with the corner's parameters are model_loop.sp and one cold_*.sp for each cold run in its run folder, and run there the same way. The bench plots the tracking run into model_lock.png and the slowest cold run into model_cold.png in its run folder.
