Logic
=====

The logic (rtl/pll_logic.sv) runs on the 250 MHz reference clock. It contains the sequencer, the band search, the fine-gain measurement, the loop filter, the modulator, the lock detector and the register port. The sequencer has two starts. The cold start finds the band, measures the fine gain, places the fine code and runs the gears. The preset path takes band and fine from ports, as the loop bench's co-simulation does, and is selected when cold_start is clear. Once lock is declared in tracking, a loss of lock starts a warm restart, which tests the band last found, or a full restart from the band search. The DTC gain calibration is not built yet, and Logic not built yet gives its rules.

Ports
-----

The ports of pll_logic are listed in the README's port table. Every setting on a port is read while the logic runs and must be held steady from reset onwards. cold_start in particular must change only in reset. n_int and n_frac give N.f until it is first written through the register port.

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
     - 2 x 34
     - 258
     - found band, fine 32 and then 224
   * - division
     - 16
     - 274
     - fine 224
   * - integrator load
     - 1
     - 275
     - fine preset loaded
   * - divider release
     - 2
     - 277
     - divider released on the falling edge after edge 275
   * - gears 0, 1 and 2
     - 3 x 64
     - 469
     - integrator held from the release until the first sign change
   * - tracking
     -
     - from 469
     - gear 3 with the measured gain

Tracking thus starts 469 cycles (1876 ns) after the release of reset. With the lock-time budget's 240 ns of tracking settle, the cold lock comes to about 2116 ns against the 3000 ns limit. These cycle counts are asserted by tests/test_rtl_cold.py. In the model bench's cold starts the loop locked at the start of gear 2 or within 25 compares of it, 1.61 to 1.72 us after reset at every corner (model runs of this revision, doc/model.rst). The budget's lock-time table still lists gears of 32 cycles (384 ns) and neither the division nor the load, so its cold total of about 1660 ns is 452 ns below this one.

DCO counts
~~~~~~~~~~

The counter's word is stages 2 to 7 of a ripple counter, so one count is two DCO periods, and the difference of successive words modulo 64 is the count over one reference cycle. A window starts on the edge that changes a code. The next two samples are dropped, because the first still spans the old code and the second holds the ring's settling, and the following 16 or 32 per-cycle counts are summed. A 16-cycle window holds 8 N.f counts, so one count of error is under 0.8% for N.f of 16 and above. The window is 18 cycles long with its dropped samples (34 for 32 cycles).

Band search
~~~~~~~~~~~

The search is a SAR over band[5:0] with the fine code at 128, starting at band 32. A window count above the target 8 N.f keeps the bit under test, because a higher band is slower. After six steps the SAR result b and band b + 1 bracket the target, and one of them is the last band tried. A seventh step measures the other one (band 62 when the result is 63), and of the last two bands measured the one whose count is nearer the target is kept, the sixth step's band on a tie. The result is loaded into the DCO's band register and kept in found_band.

The search thus keeps the band whose count at fine code 128 is nearest the target. Where the two nearest bands differ by less than the two counts that two windows can err by, it can keep either. A wrong decision in an early step can only come from a band within one count of the target, and the remaining steps then run to that band's neighbour, so the seventh step recovers it.

Fine preset and tracking gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two 32-cycle windows count the found band at fine codes 32 and 224 (c32 and c224). The fine preset interpolates the target count 16 N.f between them.

    fine = 32 + 192 (16 N.f - c32) / (c224 - c32)

It is computed in 1/64 LSB, loaded with its six fraction bits and held in the range 0 to 255. The fine gain K_DCO / f per LSB is (c224 - c32) / (192 c128), with c128 taken as (c32 + c224) / 2, and the tracking gain that holds Kp x K_DCO / f at 5e-5 follows.

    found_gain = round(0.3072 (c32 + c224) / (c224 - c32))

found_gain is in the units of track_gain (Kp = found_gain / 64 LSB, Ki = Kp / 32) and is held between 1 and 255. Both quotients come from serial dividers that run side by side, and the division step takes 16 cycles. When c224 is not above c32 no gain can be measured, and the fine preset falls back to code 128 and the gain to track_gain.

With one count of error in each window, and counts that differ by 18 to 24 at tt, the gain can be off by up to about 11% and the fine preset by up to about 11 LSB, well inside gear 0's pull-in. The rounding of found_gain adds up to half a step, 6% at the typical value of 8.4. In a sweep of the testbench over 17 words from 16.0 to 20.0 with three start phases at each corner (tb_cold with its behavioural DCO, run outside the tests) the gain came within 7% of the model's and the preset within 8.3 LSB of the model's code.

Gears and the integrator hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cold start runs gears 0, 1 and 2 for 64 cycles each, with the gains of the loop filter's table and the 16-cycle mean loaded at each handover. From the release the integrator is held, while the proportional term acts, until the first decision that differs from the first one after the release, which is integrated. The first handover ends the hold as well, because an error beyond gear 0's pull-in never changes the detector's sign. The integrator runs in every gear otherwise.

Preset path
-----------

With cold_start clear, the band and fine code are taken from preset_band, preset_fine and preset_fraction for preset_length cycles, the divider is released, and the gears run from first_gear with gear_length cycles each. The integrator is not held on this path's first start, and its timing is the same as before the cold start was added, so that the loop bench's co-simulation (rtl/sim/pll_cosim.sv, with +cold=1 for the cold start) runs unchanged.

Lock detection runs on this path as well. Loss is armed only once lock is declared, and lock is never declared during a pull-in, so a preset start never restarts. The outputs of pll_cosim in four closed loops with a behavioural DCO (a settling run from gear 1, a start in tracking 44 ps off, an integer word, and the counter held at zero as the model deck holds it) are compared cycle by cycle with a trace recorded over the RTL of commit 7d3acbc, which had no lock detection (tests/cases/track_trace.txt). They are identical, and lock is declared and held in the three runs whose counter runs. The model deck never declares lock, because its count is zero.

Lock detection
--------------

The detector runs in tracking (gear 3) after either start, unless an override is set. It sums the per-cycle DCO counts over 8-cycle and 64-cycle windows from the first tracking cycle, against targets of 4 N.f and 32 N.f counts. Lock is declared at the end of a 64-cycle span that meets all of these:

- every 8-cycle count is within 2 counts of 4 N.f,
- the detector gave between 16 and 48 ones (a mean within +/-1/2),
- no 16 successive decisions have the same sign.

The last rule keeps lock from being declared while a pull-in crosses zero (see the note on lock declared during a pull-in). Lock holds until a loss or a restart, and loss is armed only while it holds. Loss is declared on the first of the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Condition
     - Case it catches
   * - an 8-cycle count off by more than 3 counts of 4 N.f
     - a large step, such as an upset of the band MSB (about 37% at band 30)
   * - a 64-cycle count off by more than 2 counts of 32 N.f
     - a step of more than about 0.35%, such as an upset of band bit 0 or 1 (2 to 4%), whose phase slips past half a period before one sign lasts 32 cycles
   * - one detector sign for 32 cycles
     - a small frequency error that tracking cannot take up
   * - the integrator's whole code at 0 or 255 for 16 cycles
     - drift to the end of the band's fine range

A loss of any kind while the integrator's whole code is 0 or 255 is a rail loss. The rail reads the whole code because at the tracking Ki the last fraction of code 255 takes hundreds of cycles to fill (see the note on the integrator rail).

Restarts
--------

A loss that is not a rail loss starts a warm restart. The integrator is frozen, fine shows its whole code, the divider is held in reset, and the band is reloaded with the band last found (preset_band on the preset path until a search has run). That band is counted over a 16-cycle window after two dropped cycles, and it passes when the count is within 2 counts of 8 N.f. The divider is then released, gears 1 and 2 run for 32 cycles each with the integrator held until the first sign change, and tracking follows. The release is seen 19 cycles after the edge that registers the loss, and tracking begins 65 cycles after the release.

A full restart reruns the cold start from the band search, without the bias settle. It follows a rail loss, a warm test that fails, a write of N_INT through the register port, and a warm restart that has not declared lock after 255 cycles of tracking (see the note on the warm restart after a small frequency step). Tracking begins 406 cycles after the edge that registers the restart, with found_gain as its gain from then on.

In the testbench with its tt DCO at 18.25 and band 30, 1.5 ps rms of timing error on each compare and flips at ten edges from 400 to 463 with two seeds, the restarts gave the times below. Each is measured from the flip. Settled is the first compare from which every mean of 20 compares stays under 5 ps. These are behavioural Icarus figures (tb_lock, run outside the tests), not the model's relock row.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Flip
     - Loss declared
     - Settled
     - Lock declared
   * - band MSB
     - by 36 ns
     - 164 to 192 ns
     - 600 to 884 ns
   * - band bit 0
     - by 296 ns
     - 224 to 452 ns
     - 660 to 1112 ns
   * - band bit 1
     - by 268 ns
     - 196 to 424 ns
     - 744 to 1116 ns

Register port
-------------

The port is synchronous. A register is written on the rising edge on which reg_write is high, and reg_read_data shows the register addressed on the previous edge. Every register is 16 bits wide, with unused bits read as zero.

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
     - bit 0 band, bit 1 fine, bit 2 DTC code. A set bit replaces that output with the register below, and lock detection is held off while any bit is set (0 from reset)
   * - 3
     - BAND
     - read, write
     - override band, bits 5 to 0 (63 from reset)
   * - 4
     - FINE
     - read, write
     - override fine code, bits 7 to 0 (128 from reset)
   * - 5
     - CODE
     - read, write
     - override DTC code, bits 7 to 0 (0 from reset)
   * - 6
     - STATUS
     - read
     - bit 0 locked, bit 1 running (released and past the settle), bits 3 and 2 the event behind the last restart (0 none, 1 loss in tracking, 2 rail loss, 3 N_INT write), which a full restart after a warm one that did not lock leaves at 1, bits 15 to 8 the number of losses, held at 255
   * - 7
     - FOUND
     - read
     - bits 5 to 0 found_band, bits 15 to 8 found_gain

The loop keeps running behind an override. The gains, gear lengths and preset settings are still ports, and the DTC gain calibration's G and cal_fail are not in STATUS because the calibration is not built.

Verification
------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Test
     - Checks
   * - tests/test_rtl_cold.py
     - Cold start against a behavioural DCO and counter (model/dco.va's frequency law with figures for tt, slow and fast) and an ideal divider and detector, in Icarus. Words 16.0, 18.25 and 20.0 at each corner, and 33 words from 16.0 to 20.0 at each corner for the search alone. Each window total within one count of the model, each step as the SAR and nearest pick give from those totals, the band against an exhaustive search of all 64 bands, the preset and gain against the same arithmetic on the RTL's counts and against the model within one count of error, the edges of release and gear changes, the integrator hold, the fallback, and lock of the behavioural loop at tt.
   * - tests/test_rtl_divider.py
     - The serial divider against integer division over 407 cases, 92 of them saturating, and its cycle count.
   * - tests/test_rtl_lock.py
     - Lock and restarts against a behavioural DCO and counter and an ideal divider whose detector wraps at half a reference period, in Icarus. No loss in 4000 cycles of a locked loop or through a cold start. Relock after flips of band bits 5, 0 and 1 at two count phases, each by its own loss condition, with a warm restart within 1 us. Drift to the rail, with a full search into a faster band. Known answers at each threshold: periodic decisions of 16 and 12.8 ones in 64, of 48 and 51.2, and runs of 15 and 16 for lock, one sign for 31 and 32 cycles of both signs, 16 cycles in the top code, and a step of 0.2% and steps of +/-0.6% with random decisions for the 64-cycle count. A warm restart that does not lock and its full restart. A write of N.f, a staged fraction alone, and the register port's reads and overrides. pll_cosim's outputs against the recorded trace of the preset path.
   * - tests/test_rtl_reset.py
     - Every output of pll_logic known from reset, the register port's read data and locked among them, on the preset path and through a cold start to tracking.
   * - tests/test_rtl_synth.py
     - No latch after Yosys elaboration.

Behavioural plant
~~~~~~~~~~~~~~~~~

The cold-start, lock and trace testbenches (tb_cold, tb_lock and tb_track) close the loop through one plant, rtl/sim/loop_plant.sv. It contains the DCO as f0 (1 + fine_step fine) / (1 + band_step band), a phase integrated over each interval at constant frequency, the counter read 300 ps after each reference edge at one count per two DCO periods, and an ideal divider and DTC from the falling edge of div_rst. Each compare takes the DCO phase against N.f cycles a reference cycle from the release, adds a seeded Gaussian timing error, and gives the decision 1 ns after the edge. The error is wrapped to half a reference period, as a detector comparing each divider edge with the nearest reference edge sees it. tb_cold sets the WRAP parameter to 0, because a release several DCO cycles off must give decisions of one sign there. A step of the ring itself is applied through the plant's scale task and reaches the DCO at once.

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

A forced decision replaces the compare's 1001 ps after it is made (after the edge when the divider is held), so the logic samples it on the next edge.

Nothing here was run against the transistor blocks or the model deck. The model bench closed around this logic (the logic bench) is not built yet.
