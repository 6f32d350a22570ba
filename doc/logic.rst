Logic
=====

The logic (rtl/pll_logic.sv) runs on the 250 MHz reference clock. It contains the sequencer, the band search, the fine-gain measurement, the loop filter, the modulator, the lock detector and the register port. The sequencer has two starts. The cold start finds the band, measures the fine gain, places the fine code and runs the gears. The preset path takes band and fine from ports, as the loop bench's co-simulation does, and is selected when cold_start is clear. From the first gear after every release the DCO counts are checked, and a loss starts a warm restart, which tests the band last found, or a full restart from the band search. A start that has not declared lock in time is restarted by a watchdog. In tracking, a run of decisions of one sign is taken as a phase hit and raises the loop's gain by run length. With the calibrate port set, a sign LMS calibrates the DTC's gain and a square term in tracking, and lock is reported only once they have settled.

Ports
-----

The ports of pll_logic are listed in the README's port table. Every setting on a port is read while the logic runs and must be held steady from reset onwards. cold_start in particular must change only in reset. calibrate turns the DTC gain calibration on, and with it clear the DTC code is round(G (1 - r)) with G from dtc_gain, as the loop and model benches use it. n_int and n_frac give N.f until it is first written through the register port.

Cold start
----------

The cold start runs the steps below. Edges are counted from the first rising edge after reset, and each step begins on the edge that ends the one before.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 44

   * - Step
     - Cycles
     - Last edge
     - DCO codes and action
   * - bias settle
     - 64
     - 64
     - band 63, fine 128, divider held in reset
   * - band search
     - 7 x 18
     - 190
     - fine 128, one band a step
   * - fine-gain counts
     - 2 x 146
     - 482
     - found band, fine 0 and then 255
   * - division
     - 29
     - 511
     - fine 255
   * - integrator load
     - 1
     - 512
     - fine preset loaded
   * - divider release
     - 2
     - 514
     - divider released on the falling edge after edge 512
   * - gears 0, 1 and 2
     - 3 x 48
     - 658
     - integrator held from the release until the first sign change
   * - tracking
     -
     - from 658
     - gear 3 with the measured gain

Tracking thus starts 658 cycles (2632 ns) after the release of reset, and lock is declared 96 cycles later at the soonest, because the 64-cycle spans run from gear 1 and the first span wholly in tracking ends at edge 753. With the DTC gain calibration on and a fractional word, lock is reported 512 cycles after tracking begins at the soonest (DTC gain calibration). These cycle counts are asserted by tests/test_rtl_cold.py. In the testbench's plant (tb_cold, three corners, N.f of 16.0, 18.25 and 20.0, releases at -0.5, 0 and +0.5 DCO period, two seeds and count phases, 2 ps rms compare jitter), every mean of 20 compares stayed under 5 ps and no single error exceeded 10 ps from 32 to 38 compares after the start of gear 2, 2568 to 2592 ns after reset. Gears of 64 cycles locked 84 ns later at worst, and a gear 1 of 32 cycles left the handover too far off for gear 2 and tracking, up to 3.44 us. Closed around the phase-domain model with its tt parameters, cold starts at the same words locked 2441 to 2445 ns after reset (section Logic bench). The budget's lock-time table lists the earlier cold start of 32-cycle counts and gears.

DCO counts
~~~~~~~~~~

The counter's word is stages 2 to 7 of a ripple counter, so one count is two DCO periods, and the difference of successive words modulo 64 is the count over one reference cycle. A window starts on the edge that changes a code. The next two samples are dropped, because the first still spans the old code and the second holds the ring's settling, and the following 16 or 144 per-cycle counts are summed. A 16-cycle window holds 8 N.f counts, so one count of error is under 0.8% for N.f of 16 and above. The window is 18 cycles long with its dropped samples (146 for 144 cycles).

Band search
~~~~~~~~~~~

The search is a SAR over band[5:0] with the fine code at 128, starting at band 32. A window count above the target 8 N.f keeps the bit under test, because a higher band is slower. After six steps the SAR result b and band b + 1 bracket the target, and one of them is the last band tried. A seventh step measures the other one (band 62 when the result is 63), and of the last two bands measured the one whose count is nearer the target is kept, the sixth step's band on a tie. The result is loaded into the DCO's band register and kept in found_band.

The search thus keeps the band whose count at fine code 128 is nearest the target. Where the two nearest bands differ by less than the two counts that two windows can err by, it can keep either. A wrong decision in an early step can only come from a band within one count of the target, and the remaining steps then run to that band's neighbour, so the seventh step recovers it.

Fine preset and tracking gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two windows of W = 144 cycles count the found band at fine codes 0 and 255 (c0 and c255), the widest chord that the code range allows. The fine cell's gain falls linearly with the code, so the curve lies above the chord and its local gain at code c is

    local / chord = s(c) = 1 + S (c - 127.5) / 128

with S the localparam SHAPE of rtl/fine_gain.sv (-0.083, held in units of 2^-16), fitted on settled transistor runs at tt, slow and fast (see the note on the fine-gain chord and single-code runs). The chord's line reaches the target count W N.f / 2 at

    l = 255 (W N.f / 2 - c0) / (c255 - c0)

and the curve reaches it S (127.5^2 - (l - 127.5)^2) / 256 codes from there, up to 5.3 codes below the line at mid range. The preset c is l moved by that bend, computed in 1/64 LSB, loaded with its six fraction bits and held in the range 0 to 255. The chord's fine gain K_DCO / f per LSB at the target is (c255 - c0) / (255 W N.f / 2), and the tracking gain that holds Kp x K_DCO / f at 5e-5 at the preset code follows, in the units of track_gain.

    found_gain = round(26.112 W N.f / ((c255 - c0) s(c)))

found_gain is held between 1 and 4095 (Kp = found_gain / 4096 LSB, a step of 0.2% at the typical 512, Ki = Kp / 32). The preset's division runs first and the gain's division after it, because the shape term needs the preset, and the division step takes 29 cycles. When c255 exceeds c0 by no more than 2 counts no gain can be measured, and the fine preset falls back to code 128 and the gain to track_gain.

The error of found_gain is the sum of the terms below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Term
     - Bound
   * - count of the span
     - each window within one count, so 2 / (c255 - c0): 1.4 to 1.8% in the testbench's plant (0.04% a code), about 1.45 to 1.9% at a transistor fine gain of 0.035 to 0.038% a code from 4.0 to 5.0 GHz
   * - rounding of found_gain
     - half a step, 0.1% at 512
   * - shape term
     - the fine cell's local gain against s(c) at the preset code: within -0.85 to +0.43% over lock codes 40 to 215 on held transistor runs at tt, slow and fast
   * - target count
     - none, because the target W N.f / 2 is exact

The behavioural plant's fine law is straight unless its fine_bend plusarg gives it the shape, so there the preset sits up to 5.3 codes below the plant's code and found_gain times s(c) is the plant's exact gain (tests/test_rtl_cold.py, the count-bound cases).

Gears and the integrator hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cold start runs gears 0, 1 and 2 for 48 cycles each, with the gains of the loop filter's table. At each handover the integrator is loaded with the mean of the whole filter output, integral and proportional term, over the gear's last 32 cycles (16 in a gear shorter than 32 on the preset path). The integrator's own mean sits off centre by the limit cycle's swing, and a mean over 16 cycles of gear 0 handed gear 1 up to 7 codes, so the span is as long as the gear allows once the pull-in from the release has passed. From the release the integrator is held, while the proportional term acts, until the first decision that differs from the first one after the release, which is integrated. The first handover ends the hold as well, because an error beyond gear 0's pull-in never changes the detector's sign. The integrator runs in every gear otherwise.

Preset path
-----------

With cold_start clear, the band and fine code are taken from preset_band, preset_fine and preset_fraction for preset_length cycles, the divider is released, and the gears run from first_gear with gear_length cycles each. The integrator is not held on this path's first start, and its timing is the same as before the cold start was added, so that the loop bench's co-simulation (rtl/sim/pll_cosim.sv, with +cold=1 for the cold start) runs unchanged.

The count checks and the watchdog run on this path as well, so a preset start whose band or fine code is far off restarts from its first count in gear 1, and one with a counter held at zero restarts over and over. The outputs of pll_cosim in four closed loops with a behavioural DCO (a settling run from gear 1, a start in tracking 44 ps off, an integer word, and the counter held at zero) are compared cycle by cycle with a trace generated by tests/make_track_trace.py (tests/cases/track_trace.txt). The trace was generated again when the handover took the mean of the whole output, the ladder was added and track_gain moved to units of 2^-12, all of which change these outputs. It was generated once more when the unit cells were added, with the binary code and the number of cells on as two columns. The code that the DCO sees (then binary code plus cells less 4) and every other output came out the same as in the earlier trace in all 3400 cycles, except the word column, which now holds the filter's code and six fraction bits (bits 24 to 11 of its output). It had held bits 23 to 10 since the filter went to 17 fraction bits, which dropped the code's MSB (note: Loop filter word without the code's MSB). When the cells went from eight to four the trace was generated once more, and the code that the DCO sees (now binary code plus cells less 2) and every other column came out the same in all 3400 cycles. Lock is declared and held in the three runs whose counter runs.

Fine code and unit cells
------------------------

The filter drives the DCO through two parts of the fine DAC: the 8-bit binary code (fine) and four unit cells of one code each, thermometer coded (unary, cell 0 first). A fine code c means the binary code c with two cells on, which is how every deck that sets only the binary code holds the cells, so the code that the DCO sees is fine + cells - 2. In lock the binary code stays still and the cells carry the proportional term, the dither and the integrator's movement about the binary code, so the loop gain is the step of one cell and no carry of the binary code sets it.

Each cycle the filter forms its dithered code as before, the whole code of its output plus the carry of the six-bit dither, held at 255. The binary code holds a value B, and the outputs follow these rules:

1. When the integrator, with this cycle's Ki step, lies more than 1 code from B, B moves to the integrator's nearest whole code (at most 255).
2. The number of cells on is the dithered code less B plus 2, held within 0 and 4.
3. fine is the dithered code plus 2 less the number of cells on.

The code that the DCO sees is therefore the dithered code in every cycle and every gear. A preset loads B and fine with the preset code and two cells, and a freeze loads them with the integrator's whole code and two cells, as are fine and the cells from reset.

Range and hysteresis
~~~~~~~~~~~~~~~~~~~~

With the integrator at B + d the output is B + d - Kp or B + d + Kp, and the dithered code lies from floor(d - Kp) to floor(d + Kp) + 1 codes off B, the dither adding one code upwards. Rule 1 keeps d within the window W, so the cells must span -floor(-W - Kp) codes below B and floor(W + Kp) + 1 above it. With W of 1 code that is 2 codes each way for any Kp under 1 code, which four cells with two on cover. The tracking Kp (1/8 code, normalised within about 0.12 to 0.15 code at the corners) and gear 2's Kp of 1 code then leave the binary code at B. Only gears 0 and 1 (Kp of 48 and 6 codes) and the phase-hit ladder's gear 1 drive the cells to 0 or 4, and the binary code takes the rest.

When the integrator crosses a window edge it does so a Ki step at a time (1/256 code in tracking), so B moves to the nearest code, one code on, and d starts again near 0. A limit cycle must then swing a whole code back to move B back. In the testbench's plant the integrator's wander in lock, the tracking limit cycle under 2.2 ps rms of compare jitter, spanned 0.070 to 0.082 code over 3000 to 3850 cycles (four preset starts and a cold start), a twelfth of that swing. A drift of the ring moves B once for every code that the integrator moves (about 0.036% of the frequency), and the cells take each step back in the same cycle.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 30 34

   * - Cells
     - On at a fixed code
     - Window W
     - Kp held on the cells
     - Swing to move B back in tracking
   * - 8
     - 4
     - 2 codes
     - up to 1 code, gear 2 included
     - 2 codes
   * - 4
     - 2
     - 1 code
     - under 1 code, gear 2 included
     - 1 code
   * - 2
     - 1
     - 3/4 code
     - under 1/4 code, tracking only
     - 1/2 code

Two cells hold the binary code in tracking, but gear 2 runs them out, so the binary code toggles between two codes through every phase hit that climbs the ladder, and through the hit that a carry's DNL itself makes. The logic therefore has four.

Results
~~~~~~~

A step of the binary code passes a carry of the binary DAC, whose random DNL (0.37 LSB one sigma at the MSB carry, Fine DAC, section Units and switches) shows as a phase hit. The figures below are from the testbench's plant (tb_lock, N.f 18.25, behavioural DCO; Icarus, python3 -m pytest -s tests/test_rtl_lock.py on this revision). The two-cell column is the same RTL with two cells, one on at a fixed code and a window of 3/4 code, run as a scratch copy.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Case
     - Four cells
     - Two cells
     - Eight cells (before)
   * - lock at seeds 21 and 8 (preset) and 4 (cold), 2.2 ps rms of compare jitter, to edge 4000: binary code, cells on
     - still, 1 to 3
     - still, 0 to 2
     - still, 3 to 5
   * - ring slowing by 4e-7 a cycle from edge 300, no jitter: steps of the binary code from 174
     - 2, of one code each
     - 3
     - 1, of two codes
   * - the same drift, largest error within 128 cycles of a step with exact cells, and cells 2% high and low
     - 1.73, 1.78, 1.71 ps
     -
     - 1.73, 1.52, 1.69 ps
   * - the same drift with the codes from 176 up 0.37 code low and high: largest error, ladder climbs, largest mean of 20 compares
     - 7.00 and 5.30 ps, 2 climbs, 4.44 ps
     - 6.70 and 4.64 ps, with the binary code toggling 6 and 8 times across the carry
     - 7.00 and 5.30 ps, 2 climbs, 4.44 ps
   * - phase hits in lock at seeds 3 and 5: moves of the binary code
     - none at +/-10 and +/-50 ps, 10 to 13 at +/-200 ps and one DCO period
     - 2 to 26 at +/-50 ps, 20 to 43 at +/-200 ps
     - none at +/-50 ps, 10 to 13 at +/-200 ps and one DCO period

The code that the DCO sees is the same with four cells as with eight in every cycle of every case, so every relock, phase-hit and frequency-step time of this document holds unchanged. Under the drift the errors about the steps are those of the drift's own limit cycle, since the steps fall where the integrator crosses a whole code and its dither's period is longest, as the exact cells, which make no hit at all, show.

Lock detection
--------------

The detector sums the per-cycle DCO counts over 8-cycle and 64-cycle windows against targets of 4 N.f and 32 N.f counts. The windows run from the first cycle of gear 1 after every release, unless an override is set, and do not restart at a handover. Lock is declared in tracking at the end of a 64-cycle span that holds no handover and meets all of these:

- every 8-cycle count is within 2 counts of 4 N.f,
- the detector gave between 16 and 48 ones (a mean within +/-1/2),
- no 16 successive decisions have the same sign.

The last rule keeps lock from being declared while a pull-in crosses zero (see the note on lock declared during a pull-in). Lock holds until a loss or a restart. Loss is declared on the first of the conditions below, the counts from gear 1 on and the rail once lock is declared. Gear 0 is left out because its Kp moves an 8-cycle count by about 1.2 counts. In the plant no count in gears 1 and 2 or in tracking tripped either threshold in a normal pull-in at the three corners, 16.0, 18.25 and 20.0, and releases of -0.5, 0 and +0.5 DCO period.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Condition
     - Case it catches
   * - an 8-cycle count off by more than 3 counts of 4 N.f
     - a large step, such as an upset of the band MSB (about 37% at band 30)
   * - a 64-cycle count off by more than 2 counts of 32 N.f
     - a step of more than about 0.35%, such as an upset of band bit 0 or 1 (2 to 4%)
   * - the integrator's whole code at 0 or 255 for 16 cycles, in lock
     - drift to the end of the band's fine range

A loss of any kind while the integrator's whole code is 0 or 255 is a rail loss. The rail reads the whole code because at the tracking Ki the last fraction of code 255 takes hundreds of cycles to fill (see the note on the integrator rail).

With the calibration on and a word that has a fraction, the locked port and STATUS bit 0 show the detector's lock only while the calibration has settled and not saturated (DTC gain calibration). The detector's own lock still arms the rail loss, holds off the start watchdog and ends a warm restart's escalation.

Phase hits
~~~~~~~~~~

A strike on the ring moves its phase while its period and count stay right. In tracking such a hit shows as a run of decisions of one sign, which the ladder answers by raising the filter's gains, with no loss, no divider release and no change of the gear output.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Run of equal decisions
     - Gains of
     - Integrator
   * - 1 to 16
     - tracking
     - tracking Ki
   * - 17 to 48
     - gear 2
     - tracking Ki
   * - 49 on
     - gear 1
     - tracking Ki, and gear 1's own Ki from the 81st
   * - a climb that repeats the sign of the last within 256 cycles of its return
     - as above
     - the gear's own Ki throughout

The first decision of the other sign returns the filter to tracking. A declared lock clears the ladder's memory of its last climb, because its 64-cycle span held no climb, so a start's own pull-in is never taken as a frequency error by a hit soon after the lock (see the note on a phase hit after the start's own climb). A climb keeps the tracking Ki, so that a pure phase hit leaves the integrator within a fraction of a code of where it was (0.25 code at most after 200 ps, taken back out by tracking). A frequency error that tracking cannot take up climbs again with the same sign soon after it returns, or outlasts any phase hit that gear 1 pulls in, and then integrates at its gear's Ki. An error of more than about 0.35% is caught by the 64-cycle count. The ladder is held off when the tracking gain is 0 and has no setting.

In the testbench's plant (tb_lock, N.f 18.25, preset path, tracking gain 512, 1.5 ps rms compare jitter, seeds 3 and 5) the hits below were ridden out with no loss and lock held throughout. Back is the time from the hit to the first compare from which every mean of 20 compares stays under 5 ps (run of commit 790cd64: python3 -m pytest -s tests/test_rtl_lock.py, Icarus, behavioural DCO).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Hit
     - Back, seed 3 (ns)
     - Back, seed 5 (ns)
   * - +10 ps, -10 ps
     - 96, 108
     - 116, 84
   * - +50 ps, -50 ps
     - 208, 216
     - 220, 200
   * - +200 ps, -200 ps
     - 408, 420
     - 412, 404
   * - one DCO period (219.2 ps)
     - 412
     - 416
   * - ring step of +0.1%, -0.1% (taken up)
     - 1028, 1000
     -

A step of the ring between about 0.15% and 0.35% is neither a loss nor taken up quickly: -0.3% took 2.7 us with the phase up to 640 ps off (see the note on the ladder's frequency errors).

Restarts
--------

A loss that is not a rail loss starts a warm restart. The integrator is loaded with the older of the last two values saved at the end of a 64-cycle count that passed, since the count that failed may have run it far after an upset, and held there. fine shows its whole code, the divider is held in reset, and the band is reloaded with the band last found (preset_band on the preset path until a search has run). That band is counted over a 16-cycle window after two dropped cycles, and it passes when the count is within 2 counts of 8 N.f. The divider is then released, gears 1 and 2 run for 48 cycles each with the integrator held until the first sign change, and tracking follows. The release is seen 19 cycles after the edge that registers the loss, and tracking begins 97 cycles after the release.

A full restart reruns the cold start from the band search, without the bias settle. It follows a rail loss, a warm test that fails, a loss or a time-out before a warm restart has declared lock, a start watchdog time-out, and a write of N_INT through the register port. Tracking begins 595 cycles after the edge that registers the restart, with found_gain as its gain from then on.

The start watchdog counts from the start of every start (reset, a full restart, a warm restart) while lock is not declared and no override is set. A cold, full or preset start that has not declared lock after 1024 cycles (4096 ns, against tracking from edge 658 and lock declared from edge 754), and a warm restart after 384 cycles from its loss (1536 ns, against tracking 116 cycles after the loss), is followed by a full restart, which STATUS reports. The watchdog stands still in the tracking cycles in which the DTC calibration runs unsettled within its window, so that a start gets that window on top of its own limit.

In the testbench with its tt DCO at 18.25 and band 30, 1.5 ps rms of timing error on each compare, and every release placed -0.5, 0 or +0.5 DCO period off, the restarts gave the times below from the flip to a settled phase (Icarus run of commit 790cd64, not the model's relock row). Flips before the first lock use the cold start (seed 4) in gear 1 (edge 568), gear 2 (edge 628) and tracking (edge 698), and the preset path in tracking (edge 120).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Flip
     - In lock, edges 400 and 437 (ns)
     - Before the first lock (ns)
   * - band MSB
     - 164 to 372
     - 164 to 400
   * - band bit 0
     - 272 to 460
     - 260 to 592
   * - band bit 1
     - 272 to 460
     -

DTC gain calibration
--------------------

The divider edge arrives early by r T_v, r being the modulator's residue after the cycle, and the DTC delays the reference by its code. The modulator issues the code

    code = round(G (1 - r) + H r (1 - r))

G being the DCO period in DTC codes and H a square term that takes up a square-law bow of the DTC (rtl/modulator.sv). G is held in 8.16 bits and H in signed 5.16 bits, and the modulator uses both to 8 fraction bits. With calibrate clear, G is dtc_gain and H is 0, which gives exactly the earlier round(G (1 - r)).

With calibrate set, rtl/dtc_lms.sv adapts both by sign LMS. Each decision e (+1 for bbpd = 1, the divider edge first) is paired with the residue of the code that was in force at its compare, two rising edges after the modulator registered that residue, and

    G -= mu_G e (1/2 - r)
    H -= mu_H e (r (1 - r) - 1/6)

A code too long for its residue makes the divider edge come first where the code is long, so G and H fall. The second regressor has the mean of r (1 - r) over a uniform residue taken out, so that it does not correlate with the first.

Updates run in tracking only (gear 3, ladder climbs included), with no override set and a word that has a fraction. G and H are loaded from dtc_gain and 0 at every cold, full or preset start, and kept through a warm restart, because an upset that the warm restart answers does not move the DTC. G is held between 32 and 255 and H between -16 and +16, so the code stays within 0 to 255 for every residue.

Steps
~~~~~

The calibration runs in stages, each judged at the end of a span of 128 tracking cycles. A span counts only when the residue's top bit toggled at least twice in it, which takes a word at least 1/128 off an integer.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 56

   * - Stage
     - mu_G
     - mu_H
     - Ends on a span in which
   * - coarse
     - 1/2
     - held
     - G moved by at most G/64
   * - gain
     - 1/8
     - held
     - G moved by at most G/128
   * - both
     - 1/8
     - 1
     - G moved by at most G/128 and H by at most one code, twice in succession, which settles the calibration
   * - fine
     - 1/32
     - 1/4
     - (it runs on while the loop tracks)

H is held until G is near, because a large gain error, seen through the loop's own response at the words 1/64 off an integer, pushed H to its rail before G had come in (see the note on the square term during the gain's pull-in). The steps were sized for an rms of about 0.3 code of G (0.25% at G = 120) in the both stage and 0.15 code in the fine stage, against the spur budget's gain residual of 0.7%, estimated for a decision with about 2.5 ps of effective timing noise. A word of one half visits only two residues, which cannot tell H from G, so H is held at 0 there.

Failure and lock
~~~~~~~~~~~~~~~~

cal_fail is set when G or H reaches its limit (saturated), or when 16 spans have passed without the calibration settling. A window in which no span had the toggles sets unexcited as well, as an integer word and a word within about 1/128 of an integer do. A failed calibration holds its coefficients. Saturation and the failure flags hold until the next cold, full or preset start.

Lock is reported on the locked port and in STATUS only while the calibration has settled and has not saturated. With an integer word the code does not move, so lock is reported with cal_fail and unexcited set. A DTC whose 255 codes cannot span a DCO period drives G to 255 and fails, and the loop then tracks on with G at 255 and its own lock, while lock is never reported. No restart follows from a failed calibration, since the band search cannot mend the DTC, and the watchdog counts again once the calibration has settled or failed.

Results
~~~~~~~

The cases below close the loop through the testbench's plant with a divider that counts p and a DTC whose LSB is off by the error given (cold start, tt DCO, 1.5 ps rms of compare jitter, seeds 3 and 5; run of commit f3200d5, python3 -m pytest -s tests/test_rtl_lms.py, Icarus, behavioural DCO). G's error is taken against the least-squares G and H of the plant's DTC over the word's residues, and the cycles are counted from the start of tracking at edge 658.

.. list-table::
   :header-rows: 1
   :widths: 22 14 22 18 24

   * - Word
     - G at start
     - Final G error (%)
     - Final H (codes)
     - Tracking cycles to G within 0.7% and to lock
   * - 18 + 1/64
     - +10%, -10%
     - +0.08, +0.10, -0.10, +0.19
     - -0.23 to +1.31
     - 303 to 383, 768
   * - 18 + 1/4
     - +10%, -10%
     - -0.33, -0.36, -0.15, -0.18
     - -0.61 to +0.82
     - 188 to 255, 640 to 768
   * - 19 + 63/64
     - +10%, -10%
     - +0.00, -0.12, +0.01, -0.37
     - -0.83 to +0.45
     - 378 to 562, 768 to 896
   * - 19 + 3/4
     - +10%, -10%
     - -0.26, -0.11, -0.15, -0.08
     - -0.11 to +0.86
     - 247 to 892, 640 to 1024

At the words 1/4 off an integer only four codes are issued, and their rounding leaves G anywhere within about 0.4% without changing a code, so G's error there says less than at 1/64. From a port gain that is exact, lock followed 512 to 896 tracking cycles after tracking began (same run, the four words at seeds 3 and 5), and 512 is the least that the four spans allow. With the calibration on, a cold start therefore reports lock from about edge 1170 (4.7 us) at best, and from a port gain 10% off, G is within 0.7% 0.75 to 3.6 us after tracking begins, after the cold lock limit of 3 us. The model's cold lock takes its port gain from the DTC bench's fit, and the calibration only has to hold it there.

With a bow of +/-6 ps at mid code (seed 3, G 5% off, 5000 cycles) H came to within 1 code of the least-squares H at 18 + 1/64 and 19 + 63/64, the final G error was -0.22 to +0.48%, and the residue's fundamental, with the codes rounded as the RTL issues them, was 0.09 to 0.25 ps rms over the last 2000 cycles against 0.51 to 0.63 ps with H at 0. The rounding of the codes alone moves that fundamental by tenths of a picosecond as G steps.

A DTC of 0.8 ps a code (204 ps over 255 codes against a DCO period of 219 ps at 18.25) saturated G from the port's 255 at the first tracking update, and from a port gain of 200 about 460 cycles later. The loop declared its own lock at edge 754 (210 on the preset path), lock was never reported, and no watchdog restart followed.

Register port
-------------

The port is synchronous. A register is written on the rising edge on which reg_write is high, and reg_read_data shows the register addressed on the previous edge. reg_address is 4 bits wide and every register 16 bits wide, with unused bits and addresses read as zero.

.. list-table::
   :header-rows: 1
   :widths: 10 14 10 66

   * - Address
     - Name
     - Access
     - Contents
   * - 0
     - N_FRAC
     - read, write
     - a write stages the fraction of N.f, in units of 2^-16, and a read returns the fraction in use
   * - 1
     - N_INT
     - read, write
     - bits 4 to 0, the integer part of N.f. A write puts it and the staged fraction in use and starts a full restart (except in the bias settle, whose search reads the new word)
   * - 2
     - OVERRIDE
     - read, write
     - bit 0 band, bit 1 fine, bit 2 DTC code. A set bit replaces that output with the register below, and lock detection and the start watchdog are held off while any bit is set (0 from reset)
   * - 3
     - BAND
     - read, write
     - override band, bits 5 to 0 (63 from reset)
   * - 4
     - FINE
     - read, write
     - override fine code, bits 7 to 0 (128 from reset), given as the binary code with two unit cells on
   * - 5
     - CODE
     - read, write
     - override DTC code, bits 7 to 0 (0 from reset)
   * - 6
     - STATUS
     - read
     - bit 0 locked (as the locked port, which waits for the DTC calibration), bit 1 running (released and past the settle), bits 4 to 2 the event behind the last restart (0 none, 1 count loss, 2 rail loss, 3 N_INT write, 4 start watchdog, after 1024 cycles of a cold, full or preset start or 384 cycles of a warm restart without lock), bits 7 to 5 the number of watchdog restarts, held at 7, bits 15 to 8 the number of losses, held at 255
   * - 7
     - FOUND
     - read
     - bits 5 to 0 found_band
   * - 8
     - GAIN
     - read
     - bits 11 to 0 found_gain
   * - 9
     - CALIBRATION
     - read
     - bit 0 cal_fail, bit 1 settled, bit 2 saturated, bit 3 unexcited, bit 4 the calibrate port. Bits 3 to 0 are cleared by every cold, full or preset start
   * - 10
     - DTC_GAIN
     - read
     - G in units of 2^-8 code (dtc_gain x 256 with calibrate clear)
   * - 11
     - DTC_SQUARE
     - read
     - H in units of 2^-8 code, two's complement (0 with calibrate clear)

The loop keeps running behind an override, and the DTC calibration holds its coefficients while one is set. The gains, gear lengths, preset settings and the calibration's enable are still ports.

Verification
------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Test
     - Checks
   * - tests/test_rtl_cold.py
     - Cold start against a behavioural DCO and counter (model/dco.va's frequency law with figures for tt, slow and fast) and an ideal divider and detector, in Icarus. Words 16.0, 18.25 and 20.0 at each corner, and 33 words from 16.0 to 20.0 at each corner for the search alone. Each window total within one count of the model, each step as the SAR and nearest pick give from those totals, the band against an exhaustive search of all 64 bands, the preset and gain against the same arithmetic on the RTL's counts and the gain against the plant within the count bound at each corner, known answers of the shape term, no count loss in a pull-in at each corner and word with releases of -0.5, 0 and +0.5 DCO period, the edges of release and gear changes, the integrator hold, the fallback, and lock of the behavioural loop at tt.
   * - tests/test_rtl_divider.py
     - The serial divider against integer division over 407 cases, 92 of them saturating, and its cycle count.
   * - tests/test_rtl_filter.py
     - The loop filter against a reference in Python through random decisions and every gear, with handovers of the whole output's mean over 16 and 32 cycles, the binary code and the cells checked each cycle against the rules of Fine code and unit cells and the cells against a thermometer code. The cells at 0 and 4 in gear 0 with the binary code taking the rest, the binary code still through 1500 cycles of random decisions in tracking with the cells within 1 to 3, and a drift of 1/128 code a cycle stepping it up one code at a time at a Kp of 1/2 code.
   * - tests/test_rtl_lock.py
     - Lock, restarts and the ladder against a behavioural DCO and counter and an ideal divider whose detector wraps at half a reference period, in Icarus. No loss in 4000 cycles of a locked loop or through a cold start, and the binary code still through more than 3000 cycles of lock at three seeds. A drift that steps the binary code twice with no phase hit beyond the same drift's limit cycle with exact cells, with exact cells and with cells 2% off, and a hit from a DNL of +/-0.37 code at the code that one step crosses. The binary code still through phase hits of +/-10 and +/-50 ps, which stay in gear 2. Relock after flips of band bits 5, 0 and 1 at two count phases and three release phases, and after MSB and bit-0 flips in gear 1, gear 2 and tracking before the first lock, each within 1 us. Phase hits of +/-10, +/-50 and +/-200 ps and one DCO period at two seeds with no loss and a settled phase within 1 us, the ladder's steps at runs of 16, 17, 48 and 49 of both signs, the integrator after a hit, and steps of +/-0.1% taken up without a loss. Drift to the rail with a full search into a faster band, 16 cycles in the top code, and steps of 0.2% and +/-0.6% with random decisions for the 64-cycle count. The watchdog after 1024 cycles without lock, a DCO held off its band, a loss in a warm restart's gears, a write of N.f, a staged fraction alone, and the register port's reads and overrides. pll_cosim's outputs against the generated trace of the preset path.
   * - tests/test_rtl_lms.py
     - The DTC gain calibration through the lock testbench, whose plant divider counts p and whose DTC has a gain error and a bow. Convergence from G 10% high and 10% low at 18 + 1/64, 18.25, 19 + 63/64 and 19.75 at two seeds (final G error and G at lock within 0.7%, lock only once settled, the registers), an exact port gain, bows of +/-6 ps at the words 1/64 off an integer (H against the least-squares H, the residue's fundamental), G and H held at an integer word with lock reported and unexcited set, H held at 18.5, a word 1/4096 off an integer that fails unexcited and never reports lock, and a DTC too short for a DCO period on both starts, which saturates, fails and never reports lock with no watchdog restart. Code and ratio paired for the plant's divider (only the rounding left with an exact gain, the residue's pattern with a gain 5% off). Known answers of the least-squares fit and the residue's fundamental, and a word without a fraction, which fails.
   * - tests/test_rtl_modulator.py
     - The modulator's codes and ratios, as the design review's case at 16.25 with G = 164 and at four other words, and its code with a G that has a fraction and a square term of both signs at three words.
   * - tests/test_rtl_reset.py
     - Every output of pll_logic known from reset, the register port's read data and locked among them, on the preset path and through a cold start to tracking, with the DTC calibration on.
   * - tests/test_rtl_synth.py
     - No latch after Yosys elaboration.
   * - benches/logic
     - The reset test (rtl/sim/tb_reset.sv), then the cases of section Logic bench, closed around the phase-domain model.
   * - tests/test_logic_bench.py
     - The logic bench's measurements: register fields, the reads and events in a run's log, compares, settling and buses of a run, the case file and the tally of checks, with known answers and garbled or missing inputs.

Behavioural plant
~~~~~~~~~~~~~~~~~

The cold-start, lock and trace testbenches (tb_cold, tb_lock and tb_track) close the loop through one plant, rtl/sim/loop_plant.sv. It contains the DCO as f0 (1 + fine_step c) / (1 + band_step band), where c is the binary code, plus unary_step for each cell on beyond two (less for each one short of two), plus carry_dnl for a binary code of carry_code or more, a phase integrated over each interval at constant frequency, the counter read 300 ps after each reference edge at one count per two DCO periods, and an ideal divider and DTC from the falling edge of div_rst. Each compare takes the DCO phase against N.f cycles a reference cycle from the release, adds a seeded Gaussian timing error, and gives the decision 1 ns after the edge. The error is wrapped to half a reference period, as a detector comparing each divider edge with the nearest reference edge sees it. tb_cold sets the WRAP parameter to 0, because a release several DCO cycles off must give decisions of one sign there. A step of the ring itself is applied through the plant's scale task and reaches the DCO at once, and a phase hit through its kick task. The offset plusarg places every release, a warm restart's included, that many DCO periods off the compare. tb_cold and tb_lock print as fine the code that the DCO sees, binary code plus cells less 2, with the binary code and the cells beside it.

With dtc_lsb set, the divider counts 16 + p from the second compare after a release, each p read at the compare that ends its interval, and the DTC delays each compare by the code it took on the rising edge before, as the transistor divider and DTC do. The compare then moves by the divider's residue against N.f and by the DTC's delay less that of the code before the release, so that an exact gain leaves the ideal compare and a gain error leaves the residue's pattern.

The plant reads the plusargs below, so that one image serves every case.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Plusarg
     - Default
     - Meaning
   * - f0, band_step, fine_step
     - 9.6e9, 0.0417, 4.0e-4
     - DCO law, tt figures of model/dco.va
   * - unary_step
     - 1
     - step of each unit cell, in codes
   * - carry_code, carry_dnl
     - 256, 0
     - binary codes from carry_code up sit carry_dnl codes off, a DNL of carry_dnl at that code
   * - phase
     - 0
     - DCO phase at time zero, in cycles
   * - offset
     - 0
     - error added to every compare, in DCO cycles
   * - jitter
     - 0
     - rms timing error on each compare, in ps
   * - seed
     - SEED (1, 3 in tb_track)
     - seed of the timing error and of random decisions
   * - lag
     - 0
     - delay from a code change to the DCO, in ps
   * - held
     - 0
     - a nonzero value holds the count at zero, as the model deck does
   * - hold_at, hold_cycles, hold_sign
     - off
     - decisions of hold_sign for hold_cycles edges from hold_at, with the other sign on the edges before and after
   * - random_from
     - off
     - random decisions from that edge
   * - pattern_from, pattern_period, pattern_ones
     - off, 4, 1
     - from that edge, pattern_ones ones at the start of every pattern_period decisions
   * - stuck_band
     - off
     - the DCO stays in this band whatever band it is given
   * - dtc_lsb
     - 0
     - DTC LSB in ps. A nonzero value replaces the ideal divider and DTC with a divider that counts the ratios on p and a DTC that delays each compare by its code
   * - dtc_error
     - 0
     - relative error of the DTC's LSB, so that G from the port is off by this fraction
   * - dtc_bow
     - 0
     - square-law bow of the DTC at mid code against the line through codes 0 and 255, in ps

A forced decision replaces the compare's 1001 ps after it is made (after the edge when the divider is held), so the logic samples it on the next edge.

Logic bench
-----------

The logic bench (benches/logic, the bench named logic in signoff/mayvane.toml) runs the reset test and then closes the RTL around the phase-domain model in the cases below. Each case is one run of the model deck (benches/model/loop.sp, written by mayvane/model_deck.py as the model bench writes it) with its own checks. The bench compiles pll_cosim and rtl/ into its run folder, so it runs the RTL as it stands. It prints every check with its verdict and what it measured, one figure a case, and logic.failures, the number of failed checks, which the row logic_bench holds at 0. A run that stops early or leaves a log line the bench cannot read fails that case.

The model's parameters are the tt ones of one model bench run, kept with the name of that run in tests/cases/model_tt.toml: the DCO fit, the DTC's delay and LSB and the detector's offset, all measured on transistors, the band of the 4.5 GHz line, its tracking gain and the bias's settling from power-up. The file is written by tests/make_model_parameters.py from that run's tracking deck and log, and is written again when the blocks change. No transistor corner bears on the RTL, so the bench runs at no corner. The present file comes from the model bench run tt_5 at tt, with the fine gain counted at codes 0 and 255.

Upsets and register accesses reach the run through test-only plusargs of pll_cosim and parameters of the deck, all off by default.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Plusarg or deck parameter
     - Use
   * - events
     - logs each lock, unlock, loss and start watchdog time-out of the locked port with its edge
   * - flip_at, flip_mask
     - XORs flip_mask into the band register just after edge flip_at
   * - write_at, write_int, write_frac
     - writes N_FRAC on the edge after write_at and N_INT on the edge after that
   * - report
     - reads registers 6 to 11 through the register port after every report-th edge and logs them
   * - hit_cycles, upset_time, restart_error (deck)
     - steps the DCO's phase at upset_time, and places every release after it restart_error off
   * - drift, drift_start, drift_span (deck)
     - changes the DCO's frequency by the fraction drift, ramped in over drift_span from drift_start

Edges are counted from the first rising edge after reset. Lock is the first compare from which every mean of 20 compares is within 5 ps and every single error within 10 ps, with 64 compares after it, as the model bench reads cold lock. Relock is the same mean without the bound on single errors, counted from the upset, with no compare of a mean taken while the divider is held, as the model bench reads relock. The tracking start is the preset path at 18.25 with band 23, the fit's code for the word (176.88) and gear 3.

.. list-table::
   :header-rows: 1
   :widths: 17 33 32 18

   * - Case
     - Start and upset
     - Expected
     - Figure
   * - cold_16, cold_1825, cold_20
     - cold start at 16.0, 18.25 and 20.0
     - lock within 3000 ns of reset with the bias's settling added, lock declared, no loss, tracking at the end
     - 2445.4, 2441.4, 2441.4 ns
   * - preset_minus8, preset_0, preset_plus8
     - preset path at 18.25 from 8 codes under, at and 8 codes over the fit's code, gears 0, 1 and 2 of 48 cycles as in a cold start
     - lock within 949 ns of the release (what a cold start's release after edge 512 leaves of 3 us), lock declared before edge 300, no loss
     - 380.0, 416.0, 388.0 ns
   * - relock_msb, relock_bit1, relock_bit0
     - the same runs, band bit 5, 1 or 0 flipped after edge 300, the release after it -0.5, 0 and +0.5 DCO period off
     - a loss, relock within 1000 ns
     - 223.9, 387.9, 483.9 ns
   * - phase_hit
     - tracking start, DCO phase 200 ps early after edge 400
     - lock declared before it and held, no loss, relock within 1000 ns
     - 411.9 ns
   * - relock_first_lock
     - tracking start, band MSB flipped 8 edges before the first lock that phase_hit declared (edge 133, so after edge 125)
     - no lock before the flip, a loss, relock within 1000 ns
     - 383.9 ns
   * - relock_gear1, relock_gear2
     - cold start at 18.25, band MSB flipped after edge 580 (gear 1, release -0.5 DCO period off) or 630 (gear 2, +0.5 off)
     - the flip in that gear before any lock, a loss, relock within 1000 ns
     - 559.9, 331.9 ns
   * - watchdog
     - preset path in tracking at band 23 from code 255, at N.f 18.721970, 0.1% above that band's top code
     - no lock and no loss, the start watchdog within 1024 cycles of the start, the search from band 32 after it, STATUS cause 4 with one time-out
     - time-out at edge 1024
   * - rail
     - preset path in tracking at band 23 from code 249 (N.f 18.670486), the DCO slowing by 0.6% over 1 us from edge 200
     - lock before the drift, one loss by edge 400 with the code at 255 and STATUS cause 2, the search from band 32 into a faster band, relock within 3000 ns of the loss
     - loss at edge 330, band 21 found, 2132.0 ns
   * - write
     - tracking start, N.f 16.0 written after edge 150
     - lock before it, no loss, STATUS cause 3, the search from band 32 into a slower band, relock at 16.0 within 3000 ns and lock declared
     - band 28 found, 2500.0 ns
   * - calibration_64, calibration_4
     - tracking start at 18 + 1/64 and 18.25 with the calibration on, the deck's DTC LSB 10% short and 10% long against the G on the port (134 and 133)
     - lock reported within 1024 cycles and held, CALIBRATION settled with no failure, G within 0.7% of the DTC's own 1 / (fc LSB), no loss or time-out
     - G -0.078% and +0.010% off, lock reported at edges 901 and 773
   * - calibration_short
     - tracking start at 18.25 with the calibration on, a DTC LSB of 0.8 ps (204 ps at code 255 against a DCO period of 219 ps), G 255 on the port, 640 cycles
     - cal_fail and saturated set in CALIBRATION and not settled, lock never reported (no lock event and STATUS bit 0 clear at every read), no loss or time-out
     - cal_fail 1, G 255

Every check passed, so logic.failures was 0 and no case is a known miss (logic bench run of commit b376d6e, model with the parameters above). The run of commit 4ba8ab7, with the model bench's later changes merged, gave every figure again in 296 CPU-s. A failing case of the clean logic would stay in, listed with its reason in KNOWN_MISSES of benches/logic/__main__.py, printed and not counted. The reset test made 2205 checks with no unknown output.

The planted fault dtc_code_late (tests/faults/dtc_code_late.patch, a [[fault]] of the row logic_bench) registers each DTC code once more in rtl/modulator.sv, so the code acts one compare after its ratio. Applied to a copy of the same commit, it failed 17 checks of the bench. Every case at a word with a fraction that must lock or relock missed its time, and calibration_4 saturated G at 139.9 against 120.5. At 18.25 the cold start's last 64 compares had a mean of 54.7 ps and single errors up to 220.8 ps, against -0.06 ps and 1.80 ps clean, while the logic still declared lock at edge 755, since its lock detector sees the counts and the balance of the decisions and not the size of the error. The integer words (16.0, 20.0 and the write's 16.0), where the code stands still, and calibration_64, where successive residues differ by 1/64, passed.

The cases take most of their time in the simulated span that their limits set, because a relock must be followed to its limit and 84 compares beyond it. The ngspice CPU of each case in the run of commit b376d6e, made while the load average of the eight-core machine stood near 6, is below. The whole bench took 329 CPU-s (245 and 266 CPU-s in two earlier runs of these cases with the parameters of the model bench run of commit f3a49c6, on a less loaded machine), about 4.5 to 6.5 CPU-s a simulated microsecond. A first pass that ran each case's first 400 ns, before the unit cells joined, measured 3.8 to 6.7 CPU-s a microsecond and predicted 283 CPU-s.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Case
     - Simulated (ns)
     - CPU (s)
   * - cold_16, cold_1825, cold_20
     - 3300 each
     - 19.2, 15.3, 15.2
   * - preset runs with their flips
     - 2537 each
     - 12.4, 16.2, 16.3
   * - phase_hit, relock_first_lock
     - 2937, 1837
     - 21.1, 12.3
   * - relock_gear1, relock_gear2
     - 3657, 3857
     - 22.3, 25.0
   * - watchdog, rail, write
     - 4257, 4937, 3937
     - 29.8, 32.6, 23.5
   * - calibration_64, calibration_4, calibration_short
     - 4161, 4161, 2561
     - 26.7, 24.8, 15.5
