# Major carries short by a fifth to a third of an LSB

The fine DAC's steering pairs were sized at 32 fins for bit 7 down to 2 fins for bits 0 to 3, so bit 7 ran about 8 uA a fin and bit 0 about 1 uA a fin. The switch to i_out works in triode, and a unit's drain voltage is i_fine (near 0.355 V at tt) plus that switch's drop, which grows with the current a fin. A unit of a low bit therefore saw more drain-source voltage and gave more current, and every major carry fell short. With i_fine and i_unit held at the values the bench measures after start-up, the DAC current into the ring's fine bias gave a carry DNL from -0.31 LSB (31 to 32) to -0.33 LSB (223 to 224) at slow, -0.21 to -0.22 LSB at tt and -0.16 to -0.17 LSB at fast. This adds directly to the random 0.35 LSB (one sigma) of the MSB carry, and a short step lowers the loop gain at that carry.

Every bit now has one switch fin a unit (128 fins for bit 7, one for bit 0) on both sides, so every unit steered to i_out sees the same drain voltage at every code. The inverters of bits 5 to 7 were widened to keep a fan-out near 16. At the lower current a fin the switch drop is smaller, so every unit sees more drain-source voltage (a unit steered to i_out sits at 0.388 V at tt). This lifted the full scale by 3.6% at tt, and the reference diode went from 120 to 124 fins. The worst carry is now under 0.005 LSB at every corner and the full scale is within 2.2% of the old one (457.9 uA against 456.2 uA at tt, 296.2 against 289.9 at slow, 711.1 against 714.7 at fast).

A unit steered to the dump still sits about 90 mV lower than one steered to i_out at tt, so a carry still moves the drain voltage of the switched units. That affects the settling of a carry, not its final value.

Runs: DAC current into the ring's fine bias at codes 0, 255 and both sides of each major carry, old and new DAC at tt, slow and fast (scratch, schematic), then the dco bench at each corner (build/h/dco_tt, dco_slow, dco_fast).
