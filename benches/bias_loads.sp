* the ring's fine diode and the dtc's reference diode as drawn in their blocks, and a stand-in for the
* fine dac's reference diode, for decks that load the bias without those blocks

.subckt ring_fine_diode i_fine vss
nmdiode1 i_fine i_fine diode_mid vss nmos_lvt l=20n nfin=640
nmdiode2 diode_mid i_fine vss vss nmos_lvt l=20n nfin=640
cwire_diode_mid diode_mid vss {0.15f*cap_scale*wire_scale}
.ends

.subckt dac_reference_diode i_unit vdd
* one 20 nm gate of 5600 fins holds the line at the dac's 0.50 V (tt) with the sink's 0.8 mA; the
* dac's own eight-gate stack fails the operating point of the .noise decks
nmref i_unit i_unit vdd vdd pmos_lvt l=20n nfin=5600
.ends

.subckt dtc_diode i_dtc vss
nmdiode1 i_dtc i_dtc diode1 vss nmos_lvt l=20n nfin=64
nmdiode2 diode1 i_dtc vss vss nmos_lvt l=20n nfin=64
cwire_diode1 diode1 vss {0.15f*cap_scale*wire_scale}
.ends
