* loop settling run: dco, divider and counter as stand-ins fitted at the corner, dtc, detector and
* bias as transistors (supplies, logic, bias_en and the stand-ins' parameters come from the run deck)

.include ../../model/standins.sp

Xbias bias_en i_fine i_unit i_dtc vdd vss bias
Xdco band5 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ unary3 unary2 unary1 unary0 i_fine i_unit tap vdd vss dco_model
+ f0={f0} band_step=0 fine_step={fine_step} fc={fc} phase0={phase0}
Xdivider tap p3 p2 p1 p0 dtc_out div_rst div_out div_out_b vdd vss divider_model
+ edge_delay={edge_delay} read={read}
Xdtc ref code7 code6 code5 code4 code3 code2 code1 code0 i_dtc dtc_out vdd vss dtc
Xsaff dtc_out div_out div_out_b q q_b vdd vss saff
Xdco_counter tap ref ref_rt count5 count4 count3 count2 count1 count0 vdd vss dco_counter_model

* the logic's input pins
Cq_pin q vss {1f*cap_scale}
Cq_b_pin q_b vss {1f*cap_scale}
Cref_rt_pin ref_rt vss {1f*cap_scale}
Ccount5_pin count5 vss {1f*cap_scale}
Ccount4_pin count4 vss {1f*cap_scale}
Ccount3_pin count3 vss {1f*cap_scale}
Ccount2_pin count2 vss {1f*cap_scale}
Ccount1_pin count1 vss {1f*cap_scale}
Ccount0_pin count0 vss {1f*cap_scale}
