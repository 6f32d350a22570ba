* bias, with the ring's and the fine dac's diodes standing in for those blocks

.include ../bias_loads.sp

xtie 0 vdd en TIEHIx1_ASAP7_75t_R
xbias en i_fine i_unit i_dtc vdd 0 bias
xfine_load i_fine 0 ring_fine_diode
xunit_load i_unit vdd dac_reference_diode
