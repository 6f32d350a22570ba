* bias start-up from en through a kit buffer, from drive_en, with the supply already up

.include loads.sp

vsup vdd 0 {vdd}
xen 0 vdd drive_en en BUFx2_ASAP7_75t_R
xbias en bias_fine bias_unit bias_dtc vdd 0 bias
