* analog top at 5.0 GHz, with ref_drive, rst_drive and the band and fine ties from the run deck

.include ../../spice/dco.sp
.include ../../spice/divider.sp
.include ../../spice/pll_analog.sp

* analog supply, measured; kit drivers and loads on their own
vsup vdd 0 pwl(0 0 200p {vdd})
vlogic logic 0 pwl(0 0 200p {vdd})

* reference and reset through kit buffers
xref 0 logic ref_drive ref BUFx2_ASAP7_75t_R
xrst 0 logic rst_drive div_rst BUFx2_ASAP7_75t_R

* enable, ratio 20 (p = 4) and DTC code 128
xen 0 logic en TIEHIx1_ASAP7_75t_R
xtie_p0 0 logic p0 TIELOx1_ASAP7_75t_R
xtie_p1 0 logic p1 TIELOx1_ASAP7_75t_R
xtie_p2 0 logic p2 TIEHIx1_ASAP7_75t_R
xtie_p3 0 logic p3 TIELOx1_ASAP7_75t_R
xtie_code0 0 logic code0 TIELOx1_ASAP7_75t_R
xtie_code1 0 logic code1 TIELOx1_ASAP7_75t_R
xtie_code2 0 logic code2 TIELOx1_ASAP7_75t_R
xtie_code3 0 logic code3 TIELOx1_ASAP7_75t_R
xtie_code4 0 logic code4 TIELOx1_ASAP7_75t_R
xtie_code5 0 logic code5 TIELOx1_ASAP7_75t_R
xtie_code6 0 logic code6 TIELOx1_ASAP7_75t_R
xtie_code7 0 logic code7 TIEHIx1_ASAP7_75t_R

xpll ref en band5 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ p3 p2 p1 p0 div_rst code7 code6 code5 code4 code3 code2 code1 code0
+ clk_out bbpd bbpd_b count5 count4 count3 count2 count1 count0 ref_rt vdd 0 pll_analog

* converter clock load, logic inputs
cout clk_out 0 {50f*cap_scale}
xload_bbpd 0 logic bbpd load_bbpd BUFx2_ASAP7_75t_R
xload_bbpd_b 0 logic bbpd_b load_bbpd_b BUFx2_ASAP7_75t_R
xload_ref_rt 0 logic ref_rt load_ref_rt BUFx2_ASAP7_75t_R
xload_count0 0 logic count0 load_count0 BUFx2_ASAP7_75t_R
xload_count1 0 logic count1 load_count1 BUFx2_ASAP7_75t_R
xload_count2 0 logic count2 load_count2 BUFx2_ASAP7_75t_R
xload_count3 0 logic count3 load_count3 BUFx2_ASAP7_75t_R
xload_count4 0 logic count4 load_count4 BUFx2_ASAP7_75t_R
xload_count5 0 logic count5 load_count5 BUFx2_ASAP7_75t_R

* dynamic TSPC nodes have no operating point, so the run starts from zero with the ring kicked
.ic v(xpll.xdco.xring.n1)=0 v(xpll.xdco.xring.n2)={vdd}
.option cshunt=1e-17
