# DTC register lost bits 4 to 7 at slow and -40 C

The pulsed latch of each bit was ratioed: a one-fin transmission gate, open for the capture pulse, had to overpower a cross-coupled keeper (one fin at l=40n) that stayed on throughout. At slow and -40 C the pass gate no longer won in bits 4 to 7, whose hold inverters drive the larger gate drivers and so switch last. The keepers restored the old state when the pulse ended, and code 16 gave the delay of code 0. Range and largest step were both 43 ps, while bits 0 to 3 still stepped 2.8 to 2.9 ps.

The keeper is now clocked. Its pull-up and pull-down each have a series device driven by pulse and pulse_b, so the keeper is cut while the pass gate is open and there is no fight at any corner. The hold inverter of every bit is one fin and drives only its keeper, and the gate driver of the bank switch is fed from the hold node through a taper inverter (3, 2 and 1 fins in bits 7, 6 and 5 to 0). This also makes the keeper's state settle well inside the pulse, because the hold inverter no longer carries the gate driver.

With the clocked keeper (and the 80 fF ramp capacitor of the note on the fitted INL) the whole bench at slow and -40 C gives a range of 725.3 ps and steps of 2.78 to 2.90 ps, with no runts and every jump within 0.015 ps of the sweep. Every bit captures, but the largest step is only 3% under the 3 ps limit, because at this crossing the LSB itself is 2.84 ps (see the note on the LSB spread).

Runs: codes 0, 16, 0, 128, 255, 0, 1, 2, 15, 16, 127, 128, 64, 32 through the bench deck at slow and -40 C and at tt (scratch, schematic), then `signoff sim signoff/mayvane.toml dtc --corner slow --at temp=-40` with the 40 fF and the 80 fF ramp capacitor (build/h/slow_cold_base40, range 729.8 ps and largest step 2.970 ps, and build/h/slow_cold), schematic.
