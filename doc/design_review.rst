Design review
=============

The plan was reviewed before any design work, by reading and arithmetic against its own numbers, and fixed where a failing case could be shown. A second reading of the plan and the specification added six cases. Each row names the test or run that covers it. Where that bench is not built yet, the row says so, and the case stands in signoff/pending until it is.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Cold start at 18.37, typical. With the integrator frozen whenever the loop was unlocked, gears 0 to 2 ran on Kp alone, a preset 5 LSB off slipped about 7 ps a cycle, lock was never declared and the integrator never thawed.
     - high
     - The integrator runs in every gear of both starts. It is frozen only from a loss-of-lock event until the warm restart's band test passes.
     - The integrator runs in every gear. It is frozen only during a warm restart's band test and held only from a release after a cold start or restart until the first sign change or the first handover (rtl/sequencer.sv, tests/test_rtl_filter.py, tests/test_rtl_cold.py and tests/test_rtl_lock.py). The model bench's cold starts lock at 16.0, 18.25 and 20.0 at every corner (model.cold_lock_ns, model bench runs of this revision, model). The logic bench cases with presets off by -8, 0 and +8 LSB are not built yet.
   * - 2
     - Word 16.25. The divider edge is early by r T_v and the DTC can only delay, but the code was round(G r), which adds the residue. The LMS drove G to a rail and the spur was near -24 dBc.
     - high
     - Code = round(G (1 - r)), the LMS correlates with (1/2 - r), and G is held when the word has no fraction.
     - tests/test_rtl_modulator.py runs the modulator at 16.25 with G = 164 in Icarus and expects codes 123, 82, 41, 164 against ratios 16, 16, 16, 17. The model spur row is not built yet.
   * - 3
     - Gear handover. With D = 2.5 the integrator swings about 2.5 Ki off centre, so gear 0 handed gear 1 15 LSB against a hold of 6. Cold lock took near 10 us and relock near 1.45 us.
     - high
     - Ki = Kp/32 in every gear, Kp steps of at most 8 (48, 6, 1, then tracking), and the integrator is loaded with its 16-cycle mean at each change.
     - The gear table and mean load are in rtl/loop_filter.sv with an Icarus test. In the model's cold starts the handover from gear 1 to gear 2 leaves at most 18 ps, which gear 2 removes within 25 compares (model bench runs of this revision, model). The logic bench at both extremes of the swing and model relock are not built yet.
   * - 4
     - Bandwidth. A +/-1 detector linearises to sqrt(2/pi)/sigma_t, and sigma_t at the detector is the budget's total, not the DCO line. With Kp = 1/4 the loop sat near 7 or 12 MHz.
     - high
     - Tracking Kp K_DCO/f held at 5e-5 by gain normalisation, Kp = 1/8 LSB with six dithered fraction bits, and bandwidth taken from L(z) at the measured sigma_t.
     - Model bandwidth and phase_margin at every corner and at 4.0, 4.5 and 5.0 GHz, not built yet.
   * - 5
     - Relock after an MSB flip. The warm restart had no divider release, so gear 1 started from an error anywhere in +/-2 ns and took 4 to 16 us.
     - high
     - The warm restart ends with the divider release on the DTC edge, as the cold start does.
     - The warm restart releases the divider after its band test (rtl/sequencer.sv), and tests/test_rtl_lock.py flips band bits 5, 0 and 1 at two count phases in Icarus against a behavioural DCO. Model relock at every corner and the logic bench's flips are not built yet. The release itself is in the divider (spice/div_release.sp) and is exercised by the blocks bench.
   * - 6
     - Fine-cell share at ss, 0.665 V, 125 C with passives at -20%. A resistor-referenced I0 sped the fine cell while the band stages slowed, so the share fell to 30 to 34%.
     - high
     - I0 and the DAC unit are mirrored from a replica of a band-stage inverter, so the share tracks at every corner and crossing.
     - The dco bench prints fine_share_pct over every band at fine codes 0 and 255, code 255 first, at every corner. The crossings are a make target (make crossings), not run in CI.
   * - 7
     - Range ends. At slow, 5.0 GHz was reached only at band 0 near code 252, f_low and f_high had 0.3% and 0.1% margin, and the DTC range at fast had 2.5%.
     - high
     - Typical range 2.4 to 8.4 GHz, divider and counter to 10 GHz at fast, DTC LSB 1.65 ps.
     - The dco bench prints the band and fine code of 4.0 and 5.0 GHz at each corner. The dtc bench prints range_ps and max_step_ps.
   * - 8
     - Spur. At 19 + 63/64 an INL fundamental of 1.27 ps and a 1% gain residual gave about -33 dBc.
     - high
     - Residue fundamental under 0.9 ps at the words nearest 20.0, DTC INL under 0.5 ps after a gain and r-squared fit.
     - Model spur row with 19 + 1/64 and 19 + 63/64 at every corner, not built yet. The dtc bench writes the per-code delay table that the model will read.
   * - 9
     - DTC code timing. A code taken on the falling reference edge changed the bank while that edge was in the DTC, and at word 1/4 a runt edge clocked the SAFF.
     - medium
     - The DTC's code register is clocked by its own rising output edge, and the modulator issues each code one cycle ahead.
     - The dtc bench steps its codes as they are used, with both edges, and counts runts. Loop sign_errors.
   * - 10
     - Model comparison. The noiseless transistor loop sees about 1.2 ps at the detector and the model about 2.2 ps, so small-step responses miss by 20%.
     - medium
     - Both comparison runs share one seeded sequence of reference time errors, and the phase step stays under 2 sigma_t.
     - Loop model_phase_step and model_freq_step, not built yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Drift after lock drives the integrator to a rail. Loss of lock follows, and the warm restart tests the last band, whose 16-cycle count resolves only about 1%, so the same exhausted band passes and the loop saturates again.
     - high
     - A loss of lock caused by a rail skips the warm test and reruns the full band search, fine preset and gears 0 to 3.
     - rtl/lock_detect.sv and rtl/sequencer.sv, with a drift case in tests/test_rtl_lock.py (Icarus, behavioural DCO) that ends in a rail loss, a full search and lock in another band. The rail flag reads the integrator's whole code (see the note on the integrator rail at the tracking Ki). The logic bench's drift case around the model is not built yet.
   * - 2
     - An upset of band bit 0 or 1, or a write of N.f from 16.0 to 16.25, moves the DCO by 0.01% to 4%. The 8-cycle count changes by less than its loss threshold, tracking Kp cannot pull it back, and lock stays asserted while the divider slips.
     - high
     - In tracking, loss of lock is also declared when a 64-cycle count is off by more than 2 counts or the detector holds one sign for 32 cycles, and a write to N.f restarts the sequence.
     - tests/test_rtl_lock.py (Icarus, behavioural DCO) flips band bits 0 and 1, steps the ring with the detector made random to test the 64-cycle count, holds the detector for 31 and 32 cycles, and writes N.f. The logic bench's cases around the model are not built yet.
   * - 3
     - The DTC code register races the logic. A code that changes on the reference's rising edge reaches the DTC while its own output edge is capturing, so a short delay takes the old code, a long one the new, and mixed bits in between.
     - high
     - The logic changes the DTC code on the reference's falling edge, one cycle ahead, as it does p. The flow must still constrain that output's delay against the earliest and latest DTC edges.
     - rtl/modulator.sv drives the code from the falling edge. The dtc bench changes codes at that time and checks each captured code. The flow constraint is not built yet.
   * - 4
     - Gears hand on a frequency error larger than the next gear can hold. After a relock release 200 ps off, gear 1 gathers about 3 LSB in the integrator, more than gear 2's Kp of 1 LSB, and tracking starts 1.7 LSB off.
     - high
     - After release the integrator is held until the detector first changes sign, the cold-start gears last 64 cycles, and relock and cold_lock are reported as the worst over release and count phases.
     - The hold and the 64-cycle cold-start gears are in rtl/sequencer.sv, with Icarus cases in tests/test_rtl_cold.py (a release 10 DCO cycles behind, and a dead fine DAC whose detector never changes sign). The hold applies after every restart too. A warm restart after a -0.1% step of the ring still hands tracking an error it cannot take up, so a warm restart that does not lock within 255 tracking cycles is followed by a full one (see the note on the warm restart after a small frequency step). model.cold_lock_ns is the worst over three release phases and three count phases at each word. Model relock is not built yet.
   * - 5
     - DAC mismatch takes the bandwidth out of range at mid code. In lock the loop gain is one DAC step, and a one-sigma DNL of -0.5 LSB at the MSB halves it, so the bandwidth falls to about 2.7 MHz.
     - medium
     - Drive the dither and the proportional term through separate unit cells with enough range that the binary code stays still in lock, and check bandwidth with the local gain of the mismatch seeds.
     - The dco_mismatch bench and the model bandwidth row, not built yet.
   * - 6
     - The fine-gain measurement is too coarse. Two 32-cycle counts 64 codes apart differ by about 6.5 counts, each with up to one count of error, so the tracking Kp can be 31% high or 18% low.
     - medium
     - Take the two counts 192 codes apart (codes 32 and 224), which cuts the error to about 10% in the same time, and evaluate bandwidth at the worst count error.
     - rtl/fine_gain.sv takes the counts at codes 32 and 224, and tests/test_rtl_cold.py checks the gain against a behavioural DCO to within one count in each window at tt, slow and fast and at fine steps of 2.5e-4 and 6e-4. The model bandwidth row at the worst count error is not built yet.

Review of the first loop
------------------------

The first transistor blocks, the stand-in loop and their benches were read against the plan, with short runs at tt. The first four findings kept the transistor loop from locking at a fractional word.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Word 18.25 on the transistor divider. The modulator wrote p and the DTC code on the same falling edge, the divider applies p in the interval in which it is written and the DTC uses a code one compare after it takes it, so the code corrected the compare before its own and about 219 ps was left on every fourth compare. The stand-in divider read p one interval later and hid it.
     - high
     - The modulator holds each ratio one cycle in p_next, so a step's code and ratio act on the same compare. The stand-in divider reads p late in the interval that it sets, as the transistor divider does.
     - tests/test_rtl_modulator.py expects p to show the ratio of the step whose code came one falling edge earlier (the previous modulator fails it). The loop bench's transistor run counts every interval against the ratio computed from the word.
   * - 2
     - d_cosim's output delay was left at its 1 ns default, so the logic's outputs moved 1.0 to 1.3 ns after the edge meant, inside the divider's read window, and the bench sampled the fine bus while it moved.
     - high
     - delay=20p on the d_cosim model, with the 40 ps clock to output of the wrapper.
     - The loop decks (benches/loop/deck.py) and both loop runs.
   * - 3
     - Loop figures that pass a wrong loop. count_errors compared each count with p sampled where the stand-in reads it, lock_error_ps is a mean of 20 compares that can hide one large error in 64, and sign_errors looked at the detector alone.
     - high
     - Counts are compared with the ratio sequence computed from the word, and the largest error over 64 settled cycles is printed as max_error_ps and bounded at 10 ps by the project's row lock_max_error. sign_errors also counts each correction against its decision (the loop filter's word, read out of the logic, must move the way the decision asks, and where the fine code moves the DCO period must move the other way), one for each judged compare short of six, and one for a run whose decisions all have one sign.
     - mayvane/loop.py ratio_sequence, max_error, correction_errors and sign_failures with their tests, and the loop bench's transistor run at each corner.
   * - 4
     - A transistor settling run is far over 30 minutes a corner (the whole analog top costs 6 to 9 CPU-s a simulated ns at tt).
     - high
     - Two runs: a settling run with the DCO, divider and counter fitted at the corner and the DTC, detector and bias as transistors, then ten reference cycles with every analog block as transistors, started in lock from the settling run's codes.
     - The loop bench at every corner. Each figure names its run.
   * - 5
     - Fine-bias noise. i_fine came from a 4-fin replica through minimum-length mirrors with a gain of 14.3, and gave 4.64 nA/rtHz at 1 kHz and 101 pA/rtHz white at tt, about 3.8 ps rms over 10 kHz to 100 MHz after the loop from this chain alone.
     - high
     - i_fine comes straight from a replica of the band-stage pull-up into the ring's fine diode, two stacks of 107 fins with no mirror and no slow filter node, so it still tracks the band stages. At tt it gives 0.57 nA/rtHz at 1 kHz, 13.4 pA/rtHz white and 0.49 ps (0.63 ps at slow), and settles within 0.5 ns of en at every corner.
     - The bias bench at tt, slow and fast (noise, jitter after the loop and start-up settling), and the dco bench's fine share at each corner and crossing.
   * - 6
     - DTC noise, linearity and crossings. At slow and -40 C the ratioed capture latch lost bits 4 to 7 (code 16 gave code 0's delay, range and largest step both 43 ps). The INL after the gain and square-term fit was 0.73 to 0.88 ps against the 0.5 ps that the spur budget needs. The tail current follows the resistor reference, so the LSB follows R times C and spread 3.3 times over the crossings where 3.07 is allowed, and at fast, 125 C and 0.665 V the range fell under 250 ps. The tail's mirror (gain 25.5 from a 2-fin diode) gave 2.8 ps rms at code 255.
     - high
     - Each bit's keeper is cut while the capture pulse is high and drives only its keeper, with a tapered driver to the bank switch, so every bit captures at slow and -40 C. The base capacitor at the ramp went from 40 to 80 fF, which removed the short steps of the first codes (fitted INL 0.17 to 0.31 ps in every run made). A tail current that tracks the bank capacitor and a quieter i_dtc are not built: a switched-capacitor reference clocked by the reference spread more than the resistor and settled too slowly for the loop's cold start.
     - The dtc bench at tt, slow, fast and the crossings, with the project's rows dtc_range and dtc_step at slow and -40 C, at fast, 125 C and 0.665 V, and at fast with both passives 20% high. The dtc_noise deck gives the tail's jitter at tt. The range at the hot, low-supply crossing, the LSB tracking and the tail noise stand in signoff/pending.
   * - 7
     - Fine DAC carries. The steering switches ran at about 8 uA a fin in bit 7 and 1 uA a fin in bit 0, so the low bits' units saw more drain voltage and every major carry was short, by -0.31 to -0.33 LSB at slow, -0.21 to -0.22 at tt and -0.16 to -0.17 at fast, on top of the random 0.35 LSB.
     - medium
     - One switch fin per unit in every bit, so every switch to the output runs at one current density and every unit steered there sits at one drain voltage. The inverters of bits 5 to 7 were widened for the larger gates, and the reference mirror went to 124 fins to hold the full scale. Separate unit cells for the dither and the proportional term, with the matching loop filter, are not built yet.
     - The dco bench's carry_dnl figures, bounded at 0.1 LSB by the project's row fine_dac_carry, with tests/test_dac.py. In the dco runs of this revision (schematic, with the real tap loads) the carry from 63 to 64 gave +0.0020, +0.0033 and +0.0015 LSB at tt, slow and fast, 127 to 128 gave -0.0002, +0.0001 and -0.0004, 191 to 192 gave -0.0021, -0.0028 and -0.0017, and the worst carry was -0.0031, +0.0048 and -0.0025. The separate cells stand in signoff/pending (case_dac_dnl_bandwidth).
   * - 8
     - Benches that miss their block's real conditions. The blocks bench counted at 5 GHz over one reference edge, the dtc bench's output drives no divider input and its detector never decides near balance, and the dco bench loads the tap with three BUFx2.
     - medium
     - The blocks bench counts over three reference edges at 5 GHz and at the top frequency, and its divider, release and counter figures are rows of the project's own. The dtc bench hangs div_release on the DTC output and sweeps the data lag at code 0 through the detector's balance, printing its offset, its metastability window and its resolution time. The dco bench loads the tap with the divider, the DCO counter and the clock buffer into 50 fF, as pll_analog wires them. Every run starts from zero supply at the slowest band, the counter, which has no reset, starting from zero with it, and the divider is held in reset while the supply comes up and released 0.2 ns later.
     - The blocks bench at each corner (rows divider_ratio, divider_release, counter_increments), the dtc bench's detector figures at each corner with tests/test_detector.py, and the dco bench at tt, slow and fast with the real tap loads (runs of this revision, schematic, every DCO row met, tests/test_tuning.py for the deck).
   * - 9
     - For a user. `make` could not exit 0, the README named no PDK_ROOT and had no port tables, a synthesis check ran nowhere, the CPU times came from several runs, the dtc, power and blocks benches ended in a traceback, read_raw took the first plot of a raw file without saying so, and the benches built their circuits in Python strings, with the PWL, supply-ramp, driver and tie-cell text written again in four benches.
     - low
     - The README names PDK_ROOT and the kit files read, and has port tables for pll_analog and pll_logic. The latch check through Yosys runs in pytest. The bias, blocks and power circuits are plain decks in their bench folders, runnable by hand in a run folder, with the varying parts written by Python. Stimulus text is in mayvane/stimulus.py and edge checks in mayvane/waveform.py, and no bench imports another. A bench fails with one line naming the deck and its log, and read_raw fails on a raw file with more than one plot. `make` still exits non-zero, because the loop bench does not print the model comparison figures yet, and the dtc and loop benches still write their circuits in Python.
     - tests/test_spice.py, tests/test_stimulus.py, tests/test_blocks.py and tests/test_rtl_synth.py, and the bias, blocks and power runs of this revision, whose figures matched those of the decks before the move (blocks and bias exactly, power within 0.02%).

Review of the landed loop, model and logic
------------------------------------------

The two-run transistor loop, the phase-domain model, the cold start, lock detection and the register port were read against the specification and the plan after they landed, with short runs at tt and slow (bias, DCO and clock-buffer decks with single strikes, Icarus runs of the lock testbench, L(z) evaluated in Python). Each finding was shown by a failing case.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A band MSB flip in gear 1 of a cold start (lock testbench, Icarus) left the loop on band 61, 37% slow, for 8.4 us and on. Loss of lock is armed only once lock is declared, detection runs only in tracking, and the stall watchdog covers warm starts alone. The same flip just before the first lock on the preset path also strands the loop.
     - high
     - Loss of lock armed from the first release after every start by the count check in gears 1 to 3, and a watchdog on every start.
     - The count checks run from gear 1 after every release, and a start watchdog restarts a cold, full or preset start without lock after 1024 cycles and a warm restart after 384, with the cause and count in STATUS (rtl/lock_detect.sv, rtl/sequencer.sv). tests/test_rtl_lock.py (Icarus, behavioural DCO): band MSB and bit-0 flips in gear 1, in gear 2 and in tracking before the first lock, at release phases of -0.5, 0 and +0.5 DCO period, each relocked within 1 us (164 to 684 ns over every flip case, same run), a start that never locks and a DCO held off its band, each restarted by the watchdog and reported. The logic bench closed around the model runs a flip in gear 1, in gear 2 and just before the first lock and the watchdog case (relock_gear1 231.9 ns, relock_gear2 199.9 ns, relock_first_lock 183.9 ns, and the watchdog's restart at reference edge 1024, with no failed check, logic bench in the clean-clone .ci/run of commit 5f4e4bd, model parameters of tt).
   * - 2
     - Bandwidth of 7.09 MHz at tt against 6.5. With an exact gain the sigma_t window alone spans 3.62 to 6.16 MHz, so the other factors may be off by only -4.1% to +5.5%, while the two 32-cycle counts are off by 9 to 12%, the Kp step by 4.5 to 6%, the chord between codes 32 and 224 differs from the local gain by -4% to +7%, and D is taken as 2 where the transistor fine path settles in about 1.5 ns.
     - high
     - Kp in steps of 1% or finer, count windows of at least 140 cycles or a counter of every DCO cycle, the chord corrected to the local gain by the fitted fine shape, and D measured on transistors.
     - track_gain and found_gain in 2^-12 code (a step of 0.2% at Kp of 1/8 code), fine-gain counts of 144 cycles at codes 0 and 255 with the preset on the bent fine curve and the shape -0.083 (rtl/fine_gain.sv), and D measured on transistors by a paired fine-code step. The model bench at 4.0, 4.5 and 5.0 GHz and both ends of the sigma_t window gave bandwidths of 3.609 to 6.309, 3.612 to 6.363 and 3.607 to 6.316 MHz and margins of at least 57.90, 57.66 and 58.10 deg at tt, slow and fast, with count errors of 1.49 to 1.90%, shape-corrected gain errors of -0.58 to +0.54% and D of 2.05 to 2.15 cycles (model bench runs tt_2, slow_3 and fast_1 of merge commit 995c5c9, model with schematic parameters).
   * - 3
     - Relock was measured only from a divider release with zero phase error. With the release 0.45 DCO period off, a bit-0 flip took 1056 ns to a 20-compare mean under 5 ps, over the 1 us row, because the integrator's 16-cycle mean handed tracking a biased value.
     - high
     - The handover loads the mean of the whole filter output, and relock and cold lock are run at release phases of -0.5, 0 and +0.5 DCO period.
     - Each handover loads the mean of the whole filter output over 32 cycles (rtl/loop_filter.sv, tests/test_rtl_cold.py). The model's relock after band MSB and bit-0 flips at release phases of -0.5, 0 and +0.5 DCO period, worst 567.9, 595.9 and 439.9 ns at tt, slow and fast (same runs), and the Icarus relock cases at the same three phases (tests/test_rtl_lock.py).
   * - 4
     - A 1 pC strike on the fine DAC's gate line (i_unit, the drain of its PMOS reference diode) pushed the 0.55 pF line up, and only the bias sink's 76 uA (49.6 uA at slow) pulled it back, so the DCO period was still 4.9 to 5.2% off at slow 10 ns after onset. A 1 pC strike on pgate turned the fine cell's head off for about nine DCO cycles. The kit's cards have no junctions, so a struck node swung to several volts and some strikes stopped the simulator.
     - high
     - The bias sinks 0.80 mA into the gate line at tt (0.52 mA at slow, 1.23 mA at fast), near the DAC's full scale, through a 450-unit reference diode of the DAC, so the full scale stays at 0.46 mA (tt). The pgate branch carries a third of i_fine instead of a sixth. Every strike deck places a diode for the struck drain's junction.
     - The bias strike bench (benches/bias_strike, no row) strikes 1 pC on i_unit, pgate, i_fine, en_b, ref and finestack in each polarity that a drain there collects, with the junction diode. In its runs of commit 466b3cd every strike left the period within 0.05% of its prior value 10 ns after onset at tt and slow, and single periods came back within 2% after at most 1.88 ns at tt and 3.09 ns at slow. The previous circuits also recovered through the same bench, because the junction takes most of the charge, and the redesign shows in the recovery times (README, section Results). The strike bench over every node at every corner is not built yet.
   * - 5
     - Gate lengths of 40 to 480 nm on 26 devices of the ring, the fine DAC, the bias and the DTC, where the kit draws exactly 20 nm and its cards are fitted at 21 nm.
     - high
     - Every device of the ring, the fine DAC and the bias's i_fine and i_unit parts is l=20n, a longer device being a series stack of 20 nm gates with its matching and flicker taken from the stack's whole gate area: two gates in the fine cell and its bias, eight gates of 100 fins in the DAC's units and reference. Decks that load the bias without the ring or the DTC use those blocks' own diodes (benches/bias_loads.sp). The DTC and the bias's i_dtc reference take 20 nm gates with the DTC's switched-capacitor reference, not built yet.
     - tests/test_gate_length.py holds every device of spice/ at l=20n except the DTC's delay line and the bias's i_dtc reference, and holds the stand-in diodes to their blocks' own. Every row met before was met again at every corner it names by the dco, dtc, blocks, power, loop and model runs of this revision (README, section Results), after the loop bench's settling run took the cold start's 64-cycle gears and its transistor run a first compare at -6 ps. The change also made the operating point of the DCO decks fail, so every DCO tuning deck now starts from zero supply (note: Operating point of the DCO under the OSDI model).
   * - 6
     - CI cost. The rows built so far cost 428 CPU-minutes and 71 minutes elapsed on eight cores in a clean-clone run, the dco bench at slow with doubled wires did not finish in its 30 minutes, and the strike, mismatch, jitter, spur, logic and flow benches sized as first planned add about 1,100 CPU-minutes. Tap loads of whole next blocks cost 3.9 to 6.9 times a first stage, and the model and power benches redo searches that other runs make.
     - high
     - The CI budget table of the plan, met by cheaper decks and never by a dropped row, corner or check.
     - Tap loads of first gates (benches/tap_loads.sp) in every DCO tuning deck, each next stage loaded by the gates that the real one drives. Against the whole blocks in the same band table at tt, every band's frequency moved by less than 0.07%, its share by less than 0.1%, f_low, f_high and fine_share by less than 0.03%, and each band's mean fine step over 40 periods by at most 0.024% (note: DCO tuning decks with the tap on first gates). Band bits 0 to 3 of the tuning decks, the loop's code, ratio and reset bits, the balance's code bits, the dtc sweep's detector data and the power deck's static bits come from the kit driver (mayvane/driver.py, tests/test_driver.py), each compared once at tt with the kit cells it replaced (notes: Logic bits into the loop's transistor blocks by the kit driver, Tuning decks within the CI budget, Detector balance with its code bits on the kit driver, DTC bench cost at the corners and crossings, Power bench CPU time), and the power deck's logic inputs are loaded by the kit input's capacitance, which the bench measures (tests/test_power.py). Each corner starts with the solver set that runs it, tuning decks take 50 steps a period of their fastest band, and a code run shares its band's step (note: Time steps of the band table). The dco, power and model benches take their codes from a probe and their own few runs (note: Codes of 4.0, 4.5 and 5.0 GHz from the band table). Runs that no row judges are not made: the dco bench at wire scale 2 runs only its band table, the loop bench there only its settling run, and the dtc bench at the crossings only its code sweep. In the clean-clone run of commit 009cef2 the benches took 201.3 CPU-minutes and the whole run 28.0 minutes elapsed, no bench more than 1289 CPU-s at a corner, with every row met before met again; the dtc bench was 6.5 minutes over its own line of 45. In the clean-clone run of commit bee7c1f, with the loop's divider fit (6.4 CPU-minutes), the benches took 204.8 CPU-minutes and the whole run 29.0 minutes, no bench more than 1389 CPU-s at a corner, with the dtc bench 4.8 minutes over its line of 45 and the loop 4.4 over its line of 75; the same benches took 231.0 CPU-minutes in the run of a7f99b6 just before, on a more loaded machine (README, section CPU time). With the DTC's switched-capacitor reference, the fine DAC's unit cells, the loop's transistor pair and the model's spur added, the benches took 336.7 CPU-minutes in the clean-clone run of commit 5f4e4bd, the dco bench 28.6 within its 30 but the dtc (75.7 against 45), loop (129.2 against 80), model (85.5 against 55) and power with blocks (13.1 against 10) over, and its spec stage 54.7 minutes elapsed. These stand open in signoff/pending.
   * - 7
     - The settling runs count detector decisions against errors over 1 ps about zero, while the loop settles about the detector's balance (settling mean -1.30 ps at tt against a balance of +0.03 ps), so 31 of 95 compares at tt counted against. At slow the transistor run's error climbed from -3.2 to +21.8 ps in ten cycles, because its preset came from start runs with the code held while the run dithers.
     - medium
     - Decisions judged about the balance measured at the loop's own codes, and the transistor run's preset taken from a start run that dithers as the run does, with the transistor run's largest error bounded too.
     - The loop bench at every corner: decisions judged about the detector's balance measured on transistors at the loop's own DTC codes (benches/loop/balance.py, tests/test_loop_fits.py), start runs that dither the preset with the tracking gains at zero (note: Start runs that dither the preset as the transistor run does), and loop.transistor_max_error_ps held to 14 ps by the row lock_transistor_max_error. Before its settling run the loop bench fits the stand-in divider's read count and output edge delay to the transistor divider at the corner, from a release run and a read run that moves p in ten intervals about the stand-in's read (benches/loop/divider_fit.py, tests/test_loop_fits.py): read 0 and edge delays of 89.2, 125.5 and 65.7 ps at tt, slow and fast. The stand-in's count was rearranged so that read 0 also counts p = 0 (note: Stand-in divider read point against the transistor divider), and the settling start allows for the edge delay (note: Stand-in divider edge delay). The balance's fine pass is bracketed from the coarse pass alone, and the balance is measured at wire scale 1 only (note: Detector balance failing its fine pass at slow). The transistor run's first compare comes from one start run moved to the preset code wherever no ring edge nears the divider's release (note: One transistor start run moved to the preset code). The fast settling run starts at a 7 ps cap with the XSPICE truncation tolerance raised to 2, and the fast start and transistor runs at a shared 1.75 ps cap (note: Truncation tolerance and step caps for the fast loop runs). At slow the fitted settling run stops now and then just after a compare resolved near the detector's balance, so its start run takes the fourth solver set and the run itself the first set with the charge tolerance at a tenth of its default, the pair that ran through (note: Slow settling run stopping under the first solver set). In the clean-clone run that the README's CPU table names, the transistor run's largest error was 7.38, 11.88 and 9.22 ps at tt, slow and fast, and the loop bench took at most 1389 CPU-s at a corner (note: Loop bench CPU against its budget).
   * - 8
     - The DTC's LSB follows R times C. The four crossings span 3.34 times in mean LSB where 3.0 fits a 250 ps range and a 3 ps step, so two crossing rows cannot both be met with any trim of the present tail.
     - high
     - A switched-capacitor reference for the tail current, so that the LSB is a ratio of capacitors times the reference period.
     - The DTC's tail now follows a switched-capacitor reference, with every device at 20 nm (spice/dtc.sp, note: DTC tail current from a switched-capacitor reference). The dtc rows are met at tt, slow and fast and at all four crossings: ranges of 397.8, 483.8 and 372.7 ps and largest steps of 1.58, 1.93 and 1.50 ps at tt, slow and fast, 441.3 ps and 1.77 ps at slow and -40 C, 405.3 ps and 1.60 ps at fast, 125 C and 0.665 V, and 373.0 ps and 1.48 ps at fast with both passives 1.2, a spread of 1.30 times in LSB over the six settings (dtc bench runs b1 of the settled start's revision and again in the clean-clone .ci/run of commit 5f4e4bd, schematic; note: DTC bench cost with the settled start).
   * - 9
     - `make`, the main job, runs the loop bench at tt (about 25 CPU-minutes) and exits non-zero while two loop rows are unbuilt. Two pending reasons describe the model as unbuilt and cite a test for relock figures that it does not make.
     - low
     - A default target that runs and passes on a fresh machine, and exact pending reasons.
     - `make` builds the RTL and the model and runs the blocks bench at tt, whose rows are all met (65 CPU-s and about a minute in a fresh clone of commit 21bba97); the loop is `make bench-loop`. The pending reasons of model_phase_step, model_freq_step and relock name what is missing and the runs behind their figures. The clean-clone .ci/run named in the README ran `make test`, not `make`.

Review of the repaired blocks and the cheaper sign-off
-----------------------------------------------------

The repaired blocks, the cheaper benches and the README's figures were read, the bias and the fine DAC were taken to DC at every corner and at both crossings, the lock testbench was run with phase hits, and 1 pC strikes were run on two ring nodes at tt. Each finding was shown by a failing case.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A phase hit in lock is declared a loss. Loss followed 32 decisions of one sign, while one tracking decision moves the phase by about 0.17 to 0.2 ps, so the loop reaches only 8 to 10 ps in 32 cycles. In the lock testbench's plant phase steps of +/-10 to +/-200 ps in lock declared loss 32 or 33 cycles later and held locked low for 0.6 to 1.1 us through a warm restart. A 1 pC strike on a ring node at tt moved the phase by 4 to 201 ps 10 ns after onset with the period back within 0.21%, so nearly every strike would have flagged a loss and restarted the loop.
     - high
     - A run of decisions of one sign, while the count check passes, is a phase hit: the phase-hit ladder raises the filter's gains to gear 2 after 16 equal decisions and to gear 1 after 48, back to tracking at the first decision of the other sign, with no loss and no divider release (rtl/phase_ladder.sv, doc/logic.rst section Phase hits in lock). Loss stays with the count check, the rail and the start watchdog.
     - tests/test_rtl_lock.py (Icarus, behavioural DCO): phase hits of +/-10, +/-50 and +/-200 ps and one DCO period in lock at seeds 3 and 5, each with no loss and the 20-compare mean back under 5 ps within 1 us (84 to 116 ns at +/-10 ps, 200 to 220 ns at +/-50 ps, 404 to 420 ns at +/-200 ps and 412 to 416 ns at one DCO period, in the pytest of the clean-clone .ci/run of commit 5f4e4bd), the ladder's steps at runs of 16, 17, 48 and 49 of both signs, and the band MSB and bit-0 flips still relocked within 1 us. The model bench's 200 ps phase hit in lock: model.phase_hit_ns of 427.9, 427.9 and 435.9 ns at tt, slow and fast against the project's row phase_hit of 1000 ns, no loss declared (model bench runs tt_2, slow_3 and fast_1 of merge commit 995c5c9, model). The logic bench's phase-hit case (phase_hit 427.9 ns with no loss, same logic bench run). A reference phase step (model_phase_step) is not built yet, so its freedom from loss is not shown.
   * - 2
     - The ten transistor cycles cannot show the loop's correction. A tracking decision moves the phase by about 0.17 ps, while a fine code held for a cycle moves it by up to 1.4 ps, DTC rounding by up to 0.8 ps and the ring's drift by 0.6 to 0.8 ps a cycle, so after the +10 ps step the error moved away from zero (+8.77 to +11.88 ps at slow). lock_sign was met on the filter word alone, the run did not start in lock, and lock_transistor_max_error was met at slow only because the run stopped.
     - high
     - The ten cycles run in gear 2 (one code a decision, about 1.4 ps a cycle) beside a zero-gain run of the same deck through the same cycles and reference steps, and each decision is judged on the difference of the two runs' errors, which cancels the dither, the rounding and the drift, by at least half of Kp times the fine step times the reference period. The preset's frequency error is trimmed by N.f to within a tenth of a code from the start run's ring.
     - The loop bench at every corner (benches/loop, tests/test_loop_deck.py, tests/test_loop_fits.py). The difference rose from 0 to a peak of 8.91 ps at tt and 8.57 ps at slow after the +10 ps step and came back to 2.95 and 3.30 ps by the tenth cycle, with the presets 0.026 and 0.062 codes off and no count, sign or correction error in 9 and 11 judged compares (loop bench runs d_tt and c_slow, schematic). At fast the difference grew to 5.37 ps and came back to 0.13 ps, with the preset 0.015 codes off and nothing wrong in 11 judged compares (loop bench in the clean-clone .ci/run of commit 5f4e4bd, which gave the tt and slow figures above again). The gear-2 run's largest error was 15.04 ps at tt and 15.19 ps at fast, over the 14 ps of lock_transistor_max_error, and 11.82 ps at slow. At fast it came at the second compare, before any correction, with both runs swinging about 6 ps from compare to compare with the modulator's residue, for a cause not found yet. At tt the zero-gain run's own error reached 6.13 ps, where the DTC's delay at code 65 falls 3.2 ps short of the line fitted between codes 0 and 255 (note: Transistor pair over its largest error at tt). That row stands pending with its figure.
   * - 3
     - Bandwidth and phase_margin were marked met at an assumed sigma_t, not the detector's jitter; count's timing against clk was stated nowhere.
     - medium
     - State the condition; constrain count's input delay.
     - README tables; Logic not built yet.
