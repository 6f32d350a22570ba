* fine dac steps into the ring's fine bias, the codes from the bench's sources on fine0 to fine7 and
* unary0 to unary7, and the bias from its measured currents (fine_bias, unit_bias)

vsup vdd 0 {vdd}
vlow low 0 0
ibias_fine vdd i_fine {fine_bias}
ibias_unit i_unit 0 {unit_bias}

* the ring's supply at 0 V, so that nothing oscillates, while its fine diode keeps its own characteristic
xring low low low low low low i_fine tap low 0 ring
xdac fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 unary7 unary6 unary5 unary4 unary3 unary2 unary1 unary0
+ i_unit dac_out vdd 0 fine_dac
vdac dac_out i_fine 0

* trapezoidal steps leave the metered current ringing from point to point
.option noopiter method=gear
