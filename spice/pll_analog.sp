.subckt pll_analog ref en band5 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ unary7 unary6 unary5 unary4 unary3 unary2 unary1 unary0
+ p3 p2 p1 p0 div_rst code7 code6 code5 code4 code3 code2 code1 code0
+ clk_out bbpd bbpd_b count5 count4 count3 count2 count1 count0 ref_rt vdd vss

xbias en i_fine i_unit i_dtc vdd vss bias

xdco band5 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ unary7 unary6 unary5 unary4 unary3 unary2 unary1 unary0 i_fine i_unit tap vdd vss dco

xdtc ref code7 code6 code5 code4 code3 code2 code1 code0 i_dtc dtc_out vdd vss dtc

xdivider tap p3 p2 p1 p0 dtc_out div_rst div_out div_out_b vdd vss divider

xsaff dtc_out div_out div_out_b bbpd bbpd_b vdd vss saff

xcounter tap ref ref_rt count5 count4 count3 count2 count1 count0 vdd vss dco_counter

xbuffer tap clk_out vdd vss clk_buffer
.ends pll_analog
