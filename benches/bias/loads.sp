* the DCO's fine diode, the fine DAC at code 128 with four unit cells on and the DTC's diode, each behind a meter

vfine bias_fine i_fine 0
vunit bias_unit i_unit 0
vdtc bias_dtc i_dtc 0
xdac vdd 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd i_unit dac_out vdd 0 fine_dac
vdac dac_out i_fine 0

.include ../bias_loads.sp
xfine_load i_fine 0 ring_fine_diode
xdtc_load i_dtc 0 dtc_diode
