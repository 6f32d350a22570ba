* bias start-up from en through a kit buffer, from drive_en, after the supply has come up with en low

.include loads.sp

* the run starts from zero with uic, because the operating point with en low fails under the
* osdi models once the dac and the ring's diode are stacks
vsup vdd 0 pwl(0 0 1n {vdd})
xen 0 vdd drive_en en BUFx2_ASAP7_75t_R
xbias en bias_fine bias_unit bias_dtc vdd 0 bias
