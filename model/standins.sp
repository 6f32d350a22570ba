* behavioural stand-ins for the loop's analog blocks, with their ports

* Logic levels are tanh steps of a few mV and state is held on 1 fF nodes
* charged by B-source currents. These capacitors are model state, not
* circuit, so they are not scaled with cap_scale: a stand-in's timing must
* stay what its parameters say until it is fitted to its block's bench.
* Every state node leaks through 1e12 ohm only to give the operating point
* a solution.

.func logic(x, w) {0.5*(1 + tanh(x/w))}

* ring DCO from model/dco.va (build/model/dco.osdi)
.subckt dco_model band5 band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 unary7 unary6 unary5 unary4 unary3 unary2 unary1 unary0
+ i_fine i_unit tap vdd vss f0=7.7e9 band_step=0.0417 fine_step=4e-4 fc=4.5e9 phase0=0
Nring band5 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ unary7 unary6 unary5 unary4 unary3 unary2 unary1 unary0 i_fine i_unit tap vdd vss dco_phase
.model dco_phase dco_va f0={f0} band_step={band_step} fine_step={fine_step} fc={fc}
+ phase0={phase0}
.ends dco_model

* divider by 16 + p: a staircase down-counter clocked by in; while the
* output is armed it follows in itself, so its rising edge is an edge of in,
* edge_delay late
.subckt divider_model in p3 p2 p1 p0 rel div_rst out out_b vdd vss unit=0.01 tau=3p read=0 rout=3k edge_delay=0
.param gain={1f/tau}

* non-overlapping phases of in and rel
Blow low vss V=logic(0.3*V(vdd,vss) - V(in,vss), 5m)
Bhigh high vss V=logic(V(in,vss) - 0.7*V(vdd,vss), 5m)
Brel_low rel_low vss V=logic(0.3*V(vdd,vss) - V(rel,vss), 5m)
Brel_high rel_high vss V=logic(V(rel,vss) - 0.7*V(vdd,vss), 5m)

* p, read late in the interval that it sets; read and edge_delay are fitted
* to the transistor divider at the corner by the loop bench
Bextra extra vss V=8*logic(V(p3,vss) - 0.5*V(vdd,vss), 5m)
+ + 4*logic(V(p2,vss) - 0.5*V(vdd,vss), 5m) + 2*logic(V(p1,vss) - 0.5*V(vdd,vss), 5m)
+ + logic(V(p0,vss) - 0.5*V(vdd,vss), 5m)

* reset retimed onto rel, taken straight through at the operating point
Breset_master vss reset_master I={gain}*V(rel_low,vss)*(logic(V(div_rst,vss) - 0.5*V(vdd,vss), 5m) - V(reset_master,vss))
Creset_master reset_master vss 1f
Rreset_master reset_master vss 1e12
Breset_slave vss reset_slave I={gain}*(time > 0 ? V(rel_high,vss) : 1)*(V(reset_master,vss) - V(reset_slave,vss))
Creset_slave reset_slave vss 1f
Rreset_slave reset_slave vss 1e12
Breset reset vss V=logic(V(reset_slave,vss) - 0.5, 20m)

* count: next is computed while in is low and taken while it is high. Each
* interval counts down from 47 to 32 + read, where the p then present is
* taken and the count goes on from read - 1 + p to 0; where that is -1 (read
* 0 and p 0) the interval ends on that edge and the count goes back to 47.
* p is so taken before the (16 - read)-th edge of in after the interval's
* first, and the output edge is the (16 + p)-th. Held at 47 in reset, so the
* first output edge is the (16 + p)-th edge of in after the release. read = 0
* takes p before the 16th edge, where the transistor divider takes it.
* the choices are tanh steps a twentieth of a count wide, so the sources
* have no jump for the solver to stop on
Bload load vss V={read} - 1 + V(extra,vss)
Bread_state read_state vss V=logic(0.5 - abs(V(state,vss)/{unit} - 32 - {read}), 0.05)
Bends ends vss V=logic(-0.5 - V(load,vss), 0.05)
Bnext next vss V={unit}*(47*logic(V(reset,vss) - 0.5, 20m) + (1 - logic(V(reset,vss) - 0.5, 20m))*(47*logic(0.5*{unit} - V(state,vss), 0.05*{unit})
+ + (1 - logic(0.5*{unit} - V(state,vss), 0.05*{unit}))*((47*V(ends,vss) + (1 - V(ends,vss))*V(load,vss))*V(read_state,vss)
+ + (V(state,vss)/{unit} - 1)*(1 - V(read_state,vss)))))
Bcount_master vss count_master I={gain}*V(low,vss)*(V(next,vss) - V(count_master,vss))
Ccount_master count_master vss 1f
Rcount_master count_master vss 1e12
Bstate vss state I={gain}*V(high,vss)*(V(count_master,vss) - V(state,vss))
Cstate state vss 1f
Rstate state vss 1e12

* armed at count 0, or at the read count where the interval ends there; low
* from count 40 of the upper run to the end
Bdecide decide vss V=(1 - V(reset,vss))*(logic(0.5*{unit} - V(state,vss), 0.05*{unit}) + (1 - logic(0.5*{unit} - V(state,vss), 0.05*{unit}))*(V(read_state,vss)*V(ends,vss)
+ + (1 - V(read_state,vss))*logic(V(state,vss) - 40.5*{unit}, 0.05*{unit})*V(out_state,vss)))
Barmed vss armed I={gain}*V(low,vss)*(V(decide,vss) - V(armed,vss))
Carmed armed vss 1f
Rarmed armed vss 1e12
Bout_state vss out_state I={gain}*V(high,vss)*(V(armed,vss) - V(out_state,vss))
Cout_state out_state vss 1f
Rout_state out_state vss 1e12
Blevel level vss V=1 - (1 - logic(V(out_state,vss) - 0.5, 0.1))*(1 - logic(V(armed,vss) - 0.5, 0.1)*V(in,vss)/V(vdd,vss))

* output edge delayed by edge_delay: a 1 V/ns ramp from the level's rising
* edge against edge_delay, as the DTC stand-in times its edge. A lossless
* line costs the settling start run 2.5 to 4 times its steps.
* The level's step is 50 mV wide because at 5 mV the settling run stopped
* on the time step where the level hovers at half during reset.
Bedge_high edge_high vss V=logic(V(level,vss) - 0.5, 0.05)
Bedge_ramp vss edge_ramp I=1f*1e9*V(edge_high,vss) - {gain}*(1 - V(edge_high,vss))*V(edge_ramp,vss)
Cedge_ramp edge_ramp vss 1f
Redge_ramp edge_ramp vss 1e12
Blevel_late level_late vss V=V(edge_high,vss)*logic(V(edge_ramp,vss) - {edge_delay*1e9}, 5m)
Bout out_source vss V=V(vdd,vss)*V(level_late,vss)
Bout_b out_b_source vss V=V(vdd,vss)*(1 - V(level_late,vss))

* outputs through about the resistance of div_release's output inverters:
* the SAFF's kickback into an ideal source stopped the settling runs
Rout out_source out {rout}
Rout_b out_b_source out_b {rout}
.ends divider_model

* DTC: a linear ramp from the rising edge of in (1 V per ns) against a
* threshold of d0 + code x lsb; the code register is clocked by the latch
* behind out and sets the following edge
.subckt dtc_model in code7 code6 code5 code4 code3 code2 code1 code0 i_dtc out vdd vss
+ d0=20p lsb=1.65p tau=3p rload=15k
.param gain={1f/tau}

Bin_high in_high vss V=logic(V(in,vss) - 0.5*V(vdd,vss), 5m)
Bramp vss ramp I=1f*1e9*V(in_high,vss) - {gain}*(1 - V(in_high,vss))*V(ramp,vss)
Cramp ramp vss 1f
Rramp ramp vss 1e12

Bcode code vss V=(128*logic(V(code7,vss) - 0.5*V(vdd,vss), 5m)
+ + 64*logic(V(code6,vss) - 0.5*V(vdd,vss), 5m) + 32*logic(V(code5,vss) - 0.5*V(vdd,vss), 5m)
+ + 16*logic(V(code4,vss) - 0.5*V(vdd,vss), 5m) + 8*logic(V(code3,vss) - 0.5*V(vdd,vss), 5m)
+ + 4*logic(V(code2,vss) - 0.5*V(vdd,vss), 5m) + 2*logic(V(code1,vss) - 0.5*V(vdd,vss), 5m)
+ + logic(V(code0,vss) - 0.5*V(vdd,vss), 5m))/256
Bout_low out_low vss V=logic(0.3 - V(latch,vss), 5m)
Bout_high out_high vss V=logic(V(latch,vss) - 0.7, 5m)
Bcode_master vss code_master I={gain}*V(out_low,vss)*(V(code,vss) - V(code_master,vss))
Ccode_master code_master vss 1f
Rcode_master code_master vss 1e12
Bcode_slave vss code_slave I={gain}*V(out_high,vss)*(V(code_master,vss) - V(code_slave,vss))
Ccode_slave code_slave vss 1f
Rcode_slave code_slave vss 1e12

* out crosses vdd/2 where the ramp meets the threshold; the latch is set
* 10 ps later and holds out until in falls
Bcompare compare vss V=logic(V(ramp,vss) - 1e9*({d0} + 256*{lsb}*V(code_slave,vss)), 5m)
Bset set vss V=logic(V(ramp,vss) - 1e9*({d0} + 10p + 256*{lsb}*V(code_slave,vss)), 2m)
Blatch vss latch I={gain}*(V(set,vss)*(1 - V(latch,vss)) - (1 - V(in_high,vss))*V(latch,vss))
Clatch latch vss 1f
Rlatch latch vss 1e12
Bout out vss V=V(vdd,vss)*(1 - (1 - logic(V(latch,vss) - 0.5, 0.1))*(1 - V(in_high,vss)*V(compare,vss)))

Rbias i_dtc vss {rload}
.ends dtc_model

* sense-amplifier flip-flop: race integrates the time that d leads clk
* (10 mV per ps, negative when clk leads) and is cleared while both are low;
* q takes its sign in a window of about 35 ps after clk rises and regenerates
* to a rail outside it. A sample and hold on the clk edge would resolve no
* better than the time step.
.subckt saff_model clk d d_b q q_b vdd vss tau=3p
Bd_level d_level vss V=logic(V(d,d_b), 50m)
Bclk_level clk_level vss V=logic(V(clk,vss) - 0.5*V(vdd,vss), 50m)
Brace vss race I=1e-5*(V(d_level,vss) - V(clk_level,vss)) - 0.2m*(1 - V(d_level,vss))*(1 - V(clk_level,vss))*V(race,vss)
Crace race vss 1f
Rrace race vss 1e12
Bwindow vss window I=20u*(V(clk_level,vss) - V(window,vss))
Cwindow window vss 1f
Rwindow window vss 1e12
Bopen open vss V=V(clk_level,vss)*logic(0.5 - V(window,vss), 20m)
Bslave vss slave I={1f/tau}*(V(open,vss)*(logic(V(race,vss), 1m) - V(slave,vss)) + (1 - V(open,vss))*(logic(V(slave,vss) - 0.5, 10m) - V(slave,vss)))
Cslave slave vss 1f
Rslave slave vss 1e12
Bq q vss V=V(vdd,vss)*logic(V(slave,vss) - 0.5, 0.1)
Bq_b q_b vss V=V(vdd,vss)*(1 - logic(V(slave,vss) - 0.5, 0.1))
.ends saff_model

* DCO counter: a seven-stage ripple count of in, ref retimed by in, and
* stages 2 to 7 sampled 100 ps after ref_rt, once the ripple has settled
.subckt dco_counter_model in ref ref_rt count5 count4 count3 count2 count1 count0 vdd vss
Ainput [in ref] [in_d ref_d] counter_input
.model counter_input adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p
Aone one counter_one
.model counter_one d_pullup
Astage1 one in_d null null stage1 stage1_b counter_toggle
Astage2 one stage1_b null null stage2 stage2_b counter_toggle
Astage3 one stage2_b null null stage3 stage3_b counter_toggle
Astage4 one stage3_b null null stage4 stage4_b counter_toggle
Astage5 one stage4_b null null stage5 stage5_b counter_toggle
Astage6 one stage5_b null null stage6 stage6_b counter_toggle
Astage7 one stage6_b null null stage7 stage7_b counter_toggle
.model counter_toggle d_tff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=5p fall_delay=5p
Aretime ref_d in_d null null ref_rt_d ref_rt_b counter_flop
Asample_delay ref_rt_d sample counter_delay
.model counter_delay d_buffer rise_delay=100p fall_delay=100p
Acount5 stage7 sample null null count5_d null counter_flop
Acount4 stage6 sample null null count4_d null counter_flop
Acount3 stage5 sample null null count3_d null counter_flop
Acount2 stage4 sample null null count2_d null counter_flop
Acount1 stage3 sample null null count1_d null counter_flop
Acount0 stage2 sample null null count0_d null counter_flop
.model counter_flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=5p fall_delay=5p
Aoutput [ref_rt_d count5_d count4_d count3_d count2_d count1_d count0_d]
+ [ref_rt count5 count4 count3 count2 count1 count0] counter_output
.model counter_output dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p
.ends dco_counter_model
