# DTC bench stops short or runs long

The bench deck holds about 210 BSIM-CMG instances (the DTC, the detector, the bias and eleven kit cells at first, five now), and each Newton iteration costs about 2 ms with the stock ngspice. Three things were met on the way to a run that finishes.

The operating point failed whenever a BUFx2 output sat at a rail, as the loop bench also found, so the deck starts from zero with `uic` and ramps both supplies in 2 ps segments, whose breakpoints keep the start-up steps short. `abstol=1e-10` is set for the same cells.

The OSDI devices add no truncation error to the step control and the 0.15 fF wire loads stay under the default charge tolerance, so the step only followed the maximum step. At 20 to 50 ps the run stopped with "timestep too small" on a fast edge (the output edge, the falling reference edge, a code change), and no smaller step recovered it, since the next point failed at any step. Dropping `chgtol` lets the wire loads set the step at every edge. With `trtol=1` the bench ran at 3e-17 C at tt and slow but stopped at fast, and ran at 1e-17 C at all three corners (whole bench), which the bench now uses, with a single repeat at 1e-18 C for a run that still stops. The delays agree with a run at a fixed 0.5 ps step within 0.05 ps.

The first register was a static master-slave flip-flop per bit (128 devices, 70% of the time of a DTC-only transient); the pulsed latch that replaced it has 64. Even so the whole bench takes 17 to 21 CPU minutes per corner with the stock ngspice (1135 s at tt, 990 s at slow and 1264 s at fast), against 3 minutes in the plan. About 440 time points a cycle are spent, most of them on the rising edge, the output edge with the register update, and the falling edge, and the sweep needs 277 cycles.

Runs: the bench deck on codes 0, 1, 2, 3, 127, 128, 255 at tt under 25 sets of options; short code lists and the full bench at tt, slow and fast (scratch and `signoff sim`, schematic).

## Kit cells on the code bits

At 466b3cd the bench took 505, 447 and 572 CPU-s at tt, slow and fast and 472, 421 and 522 s at its three crossings, 2939 s in all against 2700 s in the plan's budget. About 85% of that goes to the 277-cycle transient and the rest to the two detector transients, and every cycle costs about the same, so the saving had to come from the cost of a cycle. The eight code bits came through BUFx2 kit cells, each with its extracted network of 84 resistors and 58 capacitors. The bits now come from the kit buffer's edge and output resistance, both measured at the corner by the kit driver deck, and every transient uses KLU. On a 15-cycle deck at tt the buffers' removal cut the CPU time from 34.6 to 26.2 s and KLU cut it further to 24.2 s, while every delay stayed within 0.007 ps. Replacing the two tie cells as well saved nothing, because their nodes never move, so they stay. The reference and the detector's data keep their kit cells, since the DTC times the one and the detector sweep times the other. The code sweep's own data later moved off its kit cells as well (see the note on the DTC bench cost at the corners and crossings).

The whole bench at tt then took 499 CPU-s against about 728 s for the 466b3cd bench run on the same machine under the same load (0.69 times), in line with the short deck (0.70). Scaled by 0.70, the 466b3cd total of 2939 s becomes about 2060 s in the clean-clone run. Its figures moved by at most 0.001 ps in range and step, 0.004 ps in detector offset and 0.04 ps in metastable window at tt. No run at any corner or crossing needed the repeat with the tighter charge tolerance, so the first option set stays as it is.

| Run (schematic, an earlier working state of this revision) | range_ps | max_step_ps | fit_inl_ps | detector_offset_ps | metastable_window_ps | CPU-s on a loaded machine |
|---|---|---|---|---|---|---|
| tt | 419.54 | 1.6794 | 0.260 | 0.0338 | 3.590 | 499 |
| slow | 538.55 | 2.1675 | 0.492 | -0.7313 | 10.017 | 467 |
| fast | 331.20 | 1.3228 | 0.172 | 0.4998 | 0.478 | 607 |
| slow at -40 C | 725.26 | 2.9045 | 0.243 | 0.0170 | 6.835 | 541 |
| fast at 125 C and 0.665 V | 236.72 | 0.9501 | 0.176 | 0.2235 | 1.532 | 489 |
| fast with cap_scale and res_scale 1.2 | 789.69 | 3.1469 | 0.225 | -0.2346 | 1.945 | 598 |

These runs shared eight cores with five to seven other ngspice processes, which inflates CPU time (the same 466b3cd bench at tt took 728 s there against 505 s in the clean-clone run), so their CPU column is not comparable with the clean-clone figures. They add up to 3201 s, and at the load of the clean-clone run (0.69 times, from tt) that is about 2220 s. Each was run as one setting with signoff sim, with temp, vdd, cap_scale and res_scale all given so that no other setting was run alongside.
