* detector at the loop's dtc codes: dtc, detector and bias as transistors, the data pair from the
* transistor divider's output stage (sources ref_src and fo_src, code bits behind the kit driver)

.include ../bias_loads.sp

vss vss 0 0
vdd vdd 0 pwl(0 0 100p {vdd})

xref vss vdd ref_src ref BUFx2_ASAP7_75t_R
xfo vss vdd fo_src fo BUFx2_ASAP7_75t_R

* bias with the ring's and the fine dac's diodes
xtie vss vdd en TIEHIx1_ASAP7_75t_R
xbias en i_fine i_unit i_dtc vdd vss bias
xfine_load i_fine vss ring_fine_diode
xunit_load i_unit vdd dac_reference_diode

xdtc ref code7 code6 code5 code4 code3 code2 code1 code0 i_dtc dtc_out vdd vss dtc

* release stage clocked by the dtc as in the divider, released, driving the detector's data
xlow vss vdd low TIELOx1_ASAP7_75t_R
xrelease dtc_out low fo rst div_out div_out_b vdd vss div_release
xsaff dtc_out div_out div_out_b q q_b vdd vss saff

.options abstol=1e-10 chgtol=1e-17 trtol=1
