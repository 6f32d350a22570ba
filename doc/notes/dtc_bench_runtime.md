# DTC bench stops short or runs long

The bench deck holds about 210 BSIM-CMG instances (the DTC, the detector, the bias and eleven kit cells), and each Newton iteration costs about 2 ms with the stock ngspice. Three things were met on the way to a run that finishes.

The operating point failed whenever a BUFx2 output sat at a rail, as the loop bench also found, so the deck starts from zero with `uic` and ramps both supplies in 2 ps segments, whose breakpoints keep the start-up steps short. `abstol=1e-10` is set for the same cells.

The OSDI devices add no truncation error to the step control and the 0.15 fF wire loads stay under the default charge tolerance, so the step only followed the maximum step. At 20 to 50 ps the run stopped with "timestep too small" on a fast edge (the output edge, the falling reference edge, a code change), and no smaller step recovered it, since the next point failed at any step. Dropping `chgtol` lets the wire loads set the step at every edge. With `trtol=1` the bench ran at 3e-17 C at tt and slow but stopped at fast, and ran at 1e-17 C at all three corners (whole bench), which the bench now uses, with a single repeat at 1e-18 C for a run that still stops. The delays agree with a run at a fixed 0.5 ps step within 0.05 ps.

The first register was a static master-slave flip-flop per bit (128 devices, 70% of the time of a DTC-only transient); the pulsed latch that replaced it has 64. Even so the whole bench takes 17 to 21 CPU minutes per corner with the stock ngspice (1135 s at tt, 990 s at slow and 1264 s at fast), against 3 minutes in the plan. About 440 time points a cycle are spent, most of them on the rising edge, the output edge with the register update, and the falling edge, and the sweep needs 277 cycles.

Runs: the bench deck on codes 0, 1, 2, 3, 127, 128, 255 at tt under 25 sets of options; short code lists and the full bench at tt, slow and fast (scratch and `signoff sim`, schematic).
