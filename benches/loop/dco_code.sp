* loop dco fit: the dco at one band and fine code, with the divider, counter and clock buffer on its
* tap (supplies and every static bit come from the run deck)

.include ../../spice/dco.sp
.include ../../spice/divider.sp

Xbias bias_en i_fine i_unit i_dtc vdd vss bias
Xdco band5 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ unary3 unary2 unary1 unary0 i_fine i_unit tap vdd vss dco
* unequal start on two ring nodes
.ic v(xdco.xring.n1)=0 v(xdco.xring.n2)={vdd}
Xclk_buffer tap clk_out vdd vss clk_buffer
Cclk_load clk_out vss {50f*cap_scale}
Xdivider tap p3 p2 p1 p0 dtc_out div_rst div_out div_out_b vdd vss divider
Xdco_counter tap ref ref_rt count5 count4 count3 count2 count1 count0 vdd vss dco_counter
