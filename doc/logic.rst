Logic
=====

The logic (rtl/pll_logic.sv) runs on the 250 MHz reference clock. It contains the sequencer, the band search, the fine-gain measurement, the loop filter and the modulator. The sequencer has two starts. The cold start finds the band, measures the fine gain, places the fine code and runs the gears. The preset path takes band and fine from ports, as the loop bench's co-simulation does, and is selected when cold_start is clear. The lock detector, the warm restart, the DTC gain calibration and the register block are not built yet, and Logic not built yet gives their rules.

Ports
-----

The ports of pll_logic are listed in the README's port table. Every setting is read while the logic runs and must be held steady from reset onwards. cold_start in particular must change only in reset.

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

Tracking thus starts 469 cycles (1876 ns) after the release of reset. With the lock-time budget's 240 ns of tracking settle, the cold lock comes to about 2116 ns against the 3000 ns limit. These cycle counts are asserted by tests/test_rtl_cold.py. The budget's lock-time table still lists gears of 32 cycles (384 ns) and neither the division nor the load, so its cold total of about 1660 ns is 452 ns below this one.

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

With cold_start clear, the band and fine code are taken from preset_band, preset_fine and preset_fraction for preset_length cycles, the divider is released, and the gears run from first_gear with gear_length cycles each. The integrator is never held on this path, and its timing is the same as before the cold start was added, so that the loop bench's co-simulation (rtl/sim/pll_cosim.sv, with +cold=1 for the cold start) runs unchanged.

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
   * - tests/test_rtl_reset.py
     - Every output of pll_logic known from reset, on the preset path and through a cold start to tracking.
   * - tests/test_rtl_synth.py
     - No latch after Yosys elaboration.

Nothing here was run against the transistor blocks or the model deck. The model bench closed around this logic (the logic bench) is not built yet.
