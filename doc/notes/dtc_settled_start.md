# DTC reference started settled

The DTC's switched-capacitor reference takes 26 to 62 ns from power-up to come within 1 ps of its settled delay at code 255 (note: DTC tail current from a switched-capacitor reference). A deck that compares from its first reference cycles therefore starts the reference at its settled state, with initial conditions on its slow nodes found at the corner by settle runs of that deck. This is the start from preset voltages that the specification allows.

## Preset

The slow nodes are the integrator (amp), the diode node that the tail mirrors (the net on the DTC's i_dtc port) and the held sense node. Their state is read 50 ps before each rising reference edge begins, and the settled state is the state that repeats from cycle to cycle at a fixed code. A preset is a set of `.ic` values at t = 0, which `preset_lines` in mayvane/dtc.py writes for the instance path and diode net that the calling deck gives: amp, the diode node, sense, share at sense less 0.1 V, and, given a code, the capture latches holding that code so that the first edge already uses it.

The decks start from zero with `uic` and ramp the supply, so a preset is not the state that the first edge sees:

- amp rides up with the supply through its split capacitors (0.7 of 1.55 pF to vdd), so its preset is about 0.45 vdd below its settled value (0.0214 V for 0.3375 V at tt).
- the diode node relaxes toward the current of its feed with a time constant near 1 ns, so about 14% of its preset is left after the 2 ns before the dtc bench's first edge.
- sense trades charge with share (600 fF) through the dump switch while ref is low, and the sink drains both, so sense at the first edge depends on all three presets. A share preset that the ramp carries above the supply is clamped by the charge switch, which is why share is preset 0.1 V below sense.

The map from preset to first-edge state is therefore found by probing. Each probe runs the calling deck from power-up to just before its first edge.

## Settle runs

`settled_start` (mayvane/dtc.py) takes a function that runs the calling deck from power-up with a given preset up to a given stop time, so the settle runs share the deck's supply ramp, reference drive, first edge, bias and loads. The duty of the reference at the DTC's input sets the sink's on-time, so a settled state is valid only for the drive that it was found with.

1. A run of eight cycles from no preset (the split capacitors' own start).
2. The fixed point of its states from the third on, from a second-order recurrence shared by the three nodes (the reference rings at the fast corners and settles on one slow pole at slow).
3. The preset that puts the first-edge state on that fixed point: a probe with amp and the diode node moved by the fixed point's distance from the first state and sense unmoved, a Jacobian from three probes 2 mV apart, then Newton steps held within 50 mV with Broyden updates, until amp and the diode node are within 5 uV and sense within 20 uV.
4. A run of five cycles from that preset, whose states give the fixed point again, now close enough for the recurrence to be linear, and a new preset from the same Jacobian. This is repeated, at most three times, until a run stays within half the start check below of the fixed point that it gives.

In the dtc bench's own deck that took 11 to 14 runs and 39 to 70 CPU-s at every setting but slow at -40 C, where the slow pole left the first five-cycle run 1.7 mV out and a second one was needed (22 runs, 90.5 CPU-s). The runs are b1_tt and the others of the note on the DTC bench cost with the settled start.

Every deck started from the preset reads its first four states and fails when one strays from the settled state by more than 50 uV on amp or the diode node or 150 uV on sense. 50 uV on amp is about 0.1 LSB at code 255 at slow and -40 C, and a start from the capacitors' own preset misses by millivolts.

## Accuracy

Each setting and code was settled and then run for four cycles from the preset, and the first delays were compared with the delay after 25 cycles from the capacitors' own start. These are scratch decks of the DTC, its bias with the stand-in loads of the bias benches, the reference through its kit buffer, the code on tie cells, the dtc bench's supply ramp and first edge at 2 ns and no load on the output (schematic).

| Setting | code 0: first, second edge | settled | error (LSB) | code 255: first, second edge | settled | error (LSB) |
|---|---|---|---|---|---|---|
| tt | 140.095, 140.091 | 140.093 | +0.002 | 537.665, 537.650 | 537.628 | +0.024 |
| slow | 175.704, 175.705 | 175.723 | -0.010 | 658.941, 659.182 | 659.193 | -0.133 |
| fast | 125.856, 125.861 | 125.856 | 0.000 | 498.381, 498.404 | 498.380 | +0.001 |
| slow at -40 C | 160.268, 160.264 | 160.275 | -0.004 | 601.404, 601.327 | 601.336 | +0.039 |
| fast at 125 C and 0.665 V | 141.265, 141.266 | 141.275 | -0.006 | 546.333, 546.321 | 546.319 | +0.009 |
| fast with cap_scale and res_scale 1.2 | 125.846, 125.833 | 125.834 | +0.008 | 498.684, 498.686 | 498.678 | +0.004 |

The LSB is taken from each setting's dtc run (1.47 to 1.90 ps). At slow and at slow and -40 C the 25-cycle delays were still moving by 0.003 and 0.011 ps a cycle, so their settled values are a little high or low. The first edge at code 255 at slow is 0.25 ps short, while its slow nodes sit within 6 uV of the settled state and the second edge is within 0.01 ps. A node outside the three, probably in the bias, which the deck also starts from zero, carries that part. No row reads it, and every later edge of that run is within 0.02 ps of settled.

## Steps that failed

The first form preset share and sense to the same value. At fast and at fast, 125 C and 0.665 V its first guess carried share above the supply, the charge switch held it there, sense at the first edge stayed at 0.48 to 0.50 V whatever its preset, and the Newton steps on that flat map ran sense's preset to -1.5 V and beyond until a probe run stopped (scratch validation runs at fast and at fast, 125 C and 0.665 V, codes 0 and 255). Presetting sense alone left about a tenth of its preset at the first edge, since share takes the rest back through the dump switch, and ten probes did not reach 20 uV. Share now sits 0.1 V below sense, the first guess leaves sense unmoved, and each step is held within 50 mV. The runs in the table above are of that form.

The power bench's first settle deck held the DTC, its bias and its loads under the dtc bench's solver set. The power deck, whose 2 ps cap and shunt the ring needs, then reached its first edge with amp and the diode node within 8 uV of the settled state but sense 0.45 mV high, the integrator carried that into amp (213 uV by the third edge) and the start check stopped the run (run p0_tt_benchset). A probe of the same preset under the power deck's set moved sense by 0.35 mV, so the settle deck now takes the power deck's set and step cap and the counter's retiming on ref, as in the analog top.

Improving the circuit so that it settles from power-up within two or three cycles at every corner and crossing was not tried.

## Power deck

The power bench settles the DTC at its code (128) in benches/power/dtc_settle.sp, which holds the DTC, its bias with the stand-in loads, the release stage, the detector and the counter on the DTC's nets, the power deck's supplies and reference buffer, and the power deck's solver set. At tt (run p1_tt, schematic) that took 12 settle runs and 179 CPU-s, the analog top then started 2.5 uV (amp) and 1.2 uV (diode node) from the settled state, and the power was 6.057 mW with the DCO at 4.9843 GHz, band 18 and fine code 86. The bench took 385.1 CPU-s in all.

## Other decks

The loop and model benches do not use the settled start yet. A deck takes it by running `settled_start` with a function that builds its own deck with `preset_lines` at the code of its first edges, adding the same `preset_lines` to every later deck with that DTC, saving `slow_waves` of the instance and calling `check_start` on each run. The settled state moves by about 0.1 mV on amp from code 0 to code 255 (0.3 ps at code 255 at tt), so a deck whose codes change from its first cycle is settled at its first code.
