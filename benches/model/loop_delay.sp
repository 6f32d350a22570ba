* fine-code step into the dco with its bias and first-gate tap loads, the bits and analysis from the run deck

.include ../../spice/dco.sp
.include ../bias_loads.sp
.include ../tap_loads.sp

vsup vdd 0 pwl(0 0 200p {vdd})
vlogic logic 0 pwl(0 0 200p {vdd})
xhigh 0 logic high TIEHIx1_ASAP7_75t_R
xlow 0 logic low TIELOx1_ASAP7_75t_R

xbias high i_fine i_unit i_dtc vdd 0 bias
* two unit cells on, as wherever a deck sets only the binary code
xdco band5 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ low low high high i_fine i_unit tap vdd 0 dco
xdtc_load i_dtc 0 dtc_diode
xtap_loads tap logic 0 tap_loads
