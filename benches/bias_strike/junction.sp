* drain junction of one fin, for the struck net only

* The kit's model cards carry no junctions, so these are estimates: a saturation current of
* 1e-18 A and 100 ohm of contact and spreading resistance a fin. The instance's area is the
* struck drains' fin count. No capacitance is given, so the circuit stays as drawn until onset.
.model strike_junction d(is=1e-18 rs=100 n=1 cjo=0)
