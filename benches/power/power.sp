* analog top at 5.0 GHz, with ref_drive, rst_drive, the static bits and input_load from the run deck

.include ../../spice/dco.sp
.include ../../spice/divider.sp
.include ../../spice/pll_analog.sp

* analog supply, measured; kit buffers and static bits on their own
vsup vdd 0 pwl(0 0 200p {vdd})
vlogic logic 0 pwl(0 0 200p {vdd})

* reference and reset through kit buffers
xref 0 logic ref_drive ref BUFx2_ASAP7_75t_R
xrst 0 logic rst_drive div_rst BUFx2_ASAP7_75t_R

xpll ref en band5 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ unary7 unary6 unary5 unary4 unary3 unary2 unary1 unary0
+ p3 p2 p1 p0 div_rst code7 code6 code5 code4 code3 code2 code1 code0
+ clk_out bbpd bbpd_b count5 count4 count3 count2 count1 count0 ref_rt vdd 0 pll_analog

* converter clock load, and the logic inputs as a kit cell's input capacitance
cout clk_out 0 {50f*cap_scale}
cload_bbpd bbpd 0 {input_load}
cload_bbpd_b bbpd_b 0 {input_load}
cload_ref_rt ref_rt 0 {input_load}
cload_count0 count0 0 {input_load}
cload_count1 count1 0 {input_load}
cload_count2 count2 0 {input_load}
cload_count3 count3 0 {input_load}
cload_count4 count4 0 {input_load}
cload_count5 count5 0 {input_load}

* dynamic TSPC nodes have no operating point, so the run starts from zero with the ring kicked
.ic v(xpll.xdco.xring.n1)=0 v(xpll.xdco.xring.n2)={vdd}

* At the default abstol of 1 pA the Newton iterations a point moved from 7 to 16 with the code, so the
* deck's cost did too. At 100 pA they stayed near 3.5 at both codes tried, and the power moved by 0.03%.
.options abstol=1e-10 cshunt=1e-17
