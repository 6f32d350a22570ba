Phase-domain model
==================

The model closes the loop of the RTL around behavioural parts that carry phase, not waveforms. The DCO integrates its frequency into excess phase, and the divider advances a phase threshold once a reference cycle, so the deck has one divider event a reference cycle where a waveform model has one every DCO cycle. Its parameters are measured on transistors at the same corner by the model bench (benches/model), which then runs the deck and evaluates the linearised loop. The deck is benches/model/loop.sp.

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
     - f = f_lock + band_gain (band - band_lock) + fine_gain (fine - fine_lock), and dx/dt = f - fc on V(phase)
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
     - count is held at zero, since the preset path that the deck runs does not read it (the cold start does)

The divider edge minus the DTC edge is lag at any instant of the cycle, because both edges move with the time at which it is evaluated and the difference only drifts with the frequency error. The detector can therefore sample it on the reference edge with no edge of its own, and its decisions are exact to the solver's tolerance rather than to a time step.

XSPICE has no code model that holds an analog value on a clock, so the divider's threshold is held by the master and slave sources. The master follows the next value only below 0.2 of the update clock and the slave only above 0.8, so the two never move together on a clock edge (see the note on the model divider's update race).

The metastable window is measured and printed but not used in the deck. A decision inside it resolves within tens of ps, and the logic takes it a reference period later.

Parameters
----------

The bench measures each parameter on transistors through the corner's header and netlist, then writes its own copy of the deck into the run folder with the measured values, the registers in sim_args and absolute paths.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Parameter
     - Measurement
   * - band, fine code and frequency at 4.0, 4.5 and 5.0 GHz
     - tuning.search_band and tuning.find_codes, DCO with bias, and the divider, counter and clock buffer on its tap
   * - fine_gain
     - single-code runs 8 codes either side of the lock code
   * - band_gain
     - the neighbouring bands at codes 0 and 255, taken linear in period to the lock code
   * - chord of the gain normalisation
     - single-code runs at fine codes 32 and 224 of the lock band
   * - dtc_delay, dtc_lsb
     - one DTC run at codes 0, 32, 64, 96, 128 and 160 with the detector and the release cell as load, straight line through the delays
   * - detector_offset, metastable window
     - the detector clocked by the DTC at code 0, data swept 13 points over +/-30 ps and 11 points across the balance, as the dtc bench does with more points

The closed-loop run is at N.f = 18.25 (4.5625 GHz) on the 4.5 GHz band, started in the tracking gear from the fine code that the model's own line gives for fc, with its six fraction bits, and 10 ps early (start_error = -10 ps) at the release. The DTC gain G is round(1 / (fc dtc_lsb)), and track_gain comes from the local fine gain.

Linearised loop
---------------

A detector with output +/-1 and Gaussian timing noise sigma_t linearises to Kbb = sqrt(2/pi) / sigma_t. The open loop is

    L(z) = Kbb (Kp + Ki / (1 - 1/z)) (K_DCO T_ref / f) z^-D / (1 - 1/z)

with Kp = track_gain / 64 LSB and Ki = Kp / 32 from rtl/loop_filter.sv. The logic takes the decision of a compare on the next reference edge and moves the fine code then, and that code acts over the whole interval up to the compare after, so D = 2 reference cycles. The closed-loop bandwidth is where |L / (1 + L)| falls 3 dB below its low-frequency value, and the phase margin is 180 degrees plus the phase of L where |L| = 1. mayvane/model.py holds this arithmetic, and the bias bench's error transfer uses the same code with its own constants.

The gain normalisation is not in the logic yet, so the bench sets track_gain itself as the sequencer is to set it, round(64 x 5e-5 / (K_meas / f)), with K_meas the fine gain that two 32-cycle counts at fine codes 32 and 224 would give (Logic not built yet). The counter reads the DCO in steps of two cycles, so each count is within one step of the truth and their difference within two, which is taken as the worst count error, about 9 to 12% of a difference of about 17 to 21 steps. The loop is evaluated at the local fine gain with track_gain from the chord measured at codes 32 and 224 at both signs of the count error, at sigma_t = 1.6 and 2.9 ps (both ends of the window that the loop is designed for, because the jitter budget that gives sigma_t at each corner is not built yet), and at 4.0, 4.5 and 5.0 GHz.

model.bandwidth_mhz is the evaluated bandwidth nearest a limit of the row (or farthest past one), model.bandwidth_low_mhz and model.bandwidth_high_mhz are the lowest and highest, and model.phase_margin_deg is the lowest margin.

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
     - 63, 65
   * - band, fine code at 4.5 GHz
     - 23, 104
     - 7, 86
     - 55, 126
   * - band, fine code at 5.0 GHz
     - 19, 131
     - 5, 164
     - 47, 124
   * - local fine gain at 4.0, 4.5, 5.0 GHz (% a code)
     - 0.0342, 0.0354, 0.0341
     - 0.0324, 0.0359, 0.0331
     - 0.0369, 0.0350, 0.0351
   * - band gain at 4.0, 4.5, 5.0 GHz (% a band)
     - -2.12, -2.29, -2.62
     - -3.60, -3.82, -4.42
     - -1.13, -1.27, -1.40
   * - DTC delay at code 0, LSB (ps)
     - 108.17, 1.654
     - 145.33, 2.121
     - 81.69, 1.306
   * - detector offset, metastable window (ps)
     - -0.118, 4.85
     - -0.833, 10.40
     - 0.451, 0.58
   * - worst count error (%)
     - 9.5 to 12.0
     - 9.5 to 12.1
     - 9.4 to 11.5
   * - track_gain over the cases
     - 8 to 11
     - 8 to 11
     - 8 to 10
   * - bandwidth, lowest to highest (MHz)
     - 3.198 to 7.281
     - 3.072 to 6.932
     - 3.258 to 7.136
   * - model.bandwidth_mhz (row: 3.5 to 6.5)
     - 7.281 (missed)
     - 6.932 (missed)
     - 7.136 (missed)
   * - model.phase_margin_deg (row: at least 50)
     - 55.98 (met)
     - 55.14 (met)
     - 56.36 (met)
   * - closed-loop run: first compare, mean and largest of the last 32 (ps)
     - -8.48, -0.131, 1.50
     - -8.78, -0.839, 2.49
     - -8.43, 0.455, 1.08
   * - compares until the error stays within 2 ps plus one DTC LSB
     - 13
     - 22
     - 15
   * - ngspice CPU (s), transistor runs and whole bench
     - 199, 201
     - 207, 209
     - 223, 225

In the three bench runs the mean error over the last 32 compares sits within 0.02 ps of the detector offset measured at that corner, which is where a bang-bang loop settles. The limit cycle moves that mean by about 0.1 ps with small changes of the parameters (the deck run by hand with the rounded tt values gave 0.00 ps). The four-compare pattern left in lock is the DTC's rounding of G (1 - r) and the difference between G dtc_lsb and 1 / fc.

The bandwidth row is missed at every corner. The sigma_t window alone spans 1.81 to 1 in loop gain against the 1.86 to 1 that the row allows, so with an exact normalisation (Kp K_DCO / f = 5e-5) the loop would span 3.62 to 6.16 MHz, but the count error and track_gain's step of 1/64 LSB (about 11% at track_gain 9) move the ends by 12 to 18% more. The phase margin is lowest at sigma_t = 2.9 ps with the count error high, where the integral zero sits closest to the crossover.

Running by hand
---------------

After `make build`, `ngspice -b benches/model/loop.sp` from the project root runs the deck with the parameters written in it (the tt values of the model bench run of this revision) and writes build/model_loop.raw. The bench's own copy with the corner's parameters is model_loop.sp in its run folder, and runs there the same way.
