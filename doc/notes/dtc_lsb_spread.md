# DTC LSB spreads more than its two limits allow

The tail current of the DTC is the bias block's resistor reference (Rref) mirrored 25.5 times, and the ramp runs on the bank capacitors, so the LSB follows R times C. The passives alone move it 2.25 times between the slow corner (both at 1.2) and the fast corner (both at 0.8), and the devices, supply and temperature add about 1.5 times more. With the register fixed, the LSB runs from 0.886 ps at fast and 125 C (range 226.0 ps, under the 250 ps limit) to 2.844 ps at slow and -40 C (largest step 2.903 ps, just under 3 ps), a ratio of 3.21. A range of at least 250 ps over 255 codes and a largest step of at most 3 ps allow a ratio of 3.07 at most, and less once the largest step exceeds the mean. No centring of the nominal LSB can meet both ends.

The fix has to be made at the cause, with a tail current that tracks the bank capacitor. A first switched-capacitor reference was tried. A capacitor of the bank's type (Cshare) is charged to vdd while the reference is high and shared into a 1.5 pF filter node while it is low, and that node is the gate of the diode that the tail mirrors. The current is then C_share f_ref (vdd - V_gate), which removes R and C but brings in the diode's gate voltage. At slow and -40 C, that voltage is high and the LSB was 4.65 ps with 380 fF, against about 1.6 ps expected at tt (3.6 ps was measured there with 173 fF). The spread is therefore worse than with the resistor. The filter node also needs about 16 reference cycles to settle from power-up, while the loop bench compares its first edges in the third cycle of a cold deck. Holding the tail gate on a 1 pF capacitor while the reference is high removed the ripple from the ramp, but it had not settled after 16 cycles and gave a negative step at code 128.

A reference that holds can force the shared node to vdd minus the trip point of a replica of the restoring inverter with an amplifier, so that the current follows the same swing as the ramp and the LSB depends only on the capacitor ratio and f_ref. It also needs a start-up preset of the filter node, so that the loop bench's short transistor runs still start settled. That design is the second attempt, recorded in the note DTC tail current from a switched-capacitor reference, and it replaced the resistor reference.

Runs: `signoff sim signoff/mayvane.toml dtc` at fast with temp=125 (build/h/fast_hot) and at slow with temp=-40 (build/h/slow_cold), both schematic. Codes 0, 0, 1, 2, 127, 128, 255, 0, 0 after 16 warm-up cycles at tt (173 fF, with and without the held gate) and at slow and -40 C (380 fF), through the bench deck (scratch, schematic).
