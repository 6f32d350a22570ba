* bias, fine DAC and ring for the strike runs, the tap on its next stages' first gates

.include ../tap_loads.sp
xtap_loads tap vdd 0 tap_loads

vsup vdd 0 {vdd}
xhigh 0 vdd high TIEHIx1_ASAP7_75t_R
xlow 0 vdd low TIELOx1_ASAP7_75t_R

* the bench places xdco with the corner's band and fine code
xbias high i_fine i_unit i_dtc vdd 0 bias

* the dtc's reference diode on i_dtc
.include ../bias_loads.sp
xdtc_load i_dtc 0 dtc_diode
