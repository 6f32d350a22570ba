* dtc with its bias as in the analog top, for the settle runs of its reference; ref_drive, en, the
* code bits and the preset come from the run deck

.include ../bias_loads.sp

vsup vdd 0 pwl(0 0 200p {vdd})
vlogic logic 0 pwl(0 0 200p {vdd})

xref 0 logic ref_drive ref BUFx2_ASAP7_75t_R

xbias en i_fine i_unit i_dtc vdd 0 bias
xfine_load i_fine 0 ring_fine_diode
xunit_load i_unit vdd dac_reference_diode

xdtc ref code7 code6 code5 code4 code3 code2 code1 code0 i_dtc dtc_out vdd 0 dtc

* the divider's release stage and the detector on the output, held idle, and the counter's
* retiming on ref with its ring input still
xlow 0 vdd low TIELOx1_ASAP7_75t_R
xrelease dtc_out low low release_rst release_out release_out_b vdd 0 div_release
xsaff dtc_out release_out release_out_b q q_b vdd 0 saff
xcounter low ref ref_rt count5 count4 count3 count2 count1 count0 vdd 0 dco_counter

* The power deck's own set. Under the dtc bench's set sense reached the first edge 0.35 mV away
* from where the power deck takes it, and the integrator carried that into the later cycles.
.options abstol=1e-10 cshunt=1e-17
