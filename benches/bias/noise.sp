* bias enabled, with the supply as the noise input

.include loads.sp

vsup vdd 0 {vdd} ac 1
xbias vdd bias_fine bias_unit bias_dtc vdd 0 bias

.option noopiter
