mayvane phase-domain loop model

* Run by hand from the project root after make build: ngspice -b benches/model/loop.sp
* The values below are the tt ones of a model bench run. The bench writes its own
* copy at each corner with the parameters it measures, the registers in sim_args,
* absolute paths and the stop time. +cold=1 in sim_args runs the cold start.

* frequency, DCO fit, DTC, detector, release and counter phase, and an upset at upset_time
.param fc=4.5625e9 nword=18.25
.param period_base=108.083p band_weight5=146.274p band_weight4=73.116p band_weight3=36.481p
.param band_weight2=18.161p band_weight1=9.031p band_weight0=4.461p
.param band_bend2=79.570p band_bend3=-74.909p band_bend4=26.817p
.param fine_slope=-0.043819 fine_curve=0.0038234 fine_cube=-0.00034323
.param dtc_delay=108.17p dtc_lsb=1.6537p detector_offset=-0.118p start_error=-10p count_phase=0
.param dtc_bit7=0 dtc_bit6=0 dtc_bit5=0 dtc_bit4=0 dtc_bit3=0 dtc_bit2=0 dtc_bit1=0 dtc_bit0=0
.param dtc_square=0 dtc_cube=0 dtc_knee=0
.param upset_time=1u restart_error=0 hit_cycles=0
.param drift=0 drift_start=0 drift_span=1n

* reference, the divider's update one and a half nanoseconds before each of its
* edges, and the reset, released after the first reference edge
Vref ref 0 PULSE(0 1 1n 10p 10p 1990p 4n)
Vupdate update 0 PULSE(0 1 3.5n 10p 10p 990p 4n)
Vreset rst_n 0 PWL(0 0 2n 0 2.02n 1)
Ainputs [ref rst_n] [ref_d rst_n_d] bridge_in
.model bridge_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p

* logic: the RTL in Icarus, outputs in the port order of pll_cosim
Alogic [ref_d rst_n_d q_d count5_d count4_d count3_d count2_d count1_d count0_d]
+ [band5_d band4_d band3_d band2_d band1_d band0_d
+ fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d
+ unary3_d unary2_d unary1_d unary0_d
+ p3_d p2_d p1_d p0_d
+ code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d div_rst_d
+ gear1_d gear0_d
+ word13_d word12_d word11_d word10_d word9_d word8_d word7_d word6_d word5_d word4_d word3_d word2_d word1_d word0_d] pll_logic
.model pll_logic d_cosim simulation="ivlng" delay=20p
+ sim_args=["build/rtl/pll_cosim.vvp" "+nint=18" "+nfrac=16384" "+gain=133" "+band=23" "+fine=142" "+fraction=57" "+kp=576" "+gear=3" "+length=32" "+preset=2" "+cold=0"]

* DCO: period from the codes, its frequency integrated into excess phase in cycles against fc,
* a drift of its frequency by the fraction drift, ramped in over drift_span from drift_start,
* and a phase hit of hit_cycles at upset_time in series with it
Acodes [band5_d band4_d band3_d band2_d band1_d band0_d
+ fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d
+ unary3_d unary2_d unary1_d unary0_d] [band5 band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 unary3 unary2 unary1 unary0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=20p t_fall=20p
Ndco band5 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ unary3 unary2 unary1 unary0 integrated 0 dco_fit
Bdrift drifted integrated V=fc*drift*(min(max(time - drift_start, 0), drift_span)^2/(2*drift_span)
+ + max(time - drift_start - drift_span, 0))
Vhit phase drifted PWL(0 0 {upset_time} 0 {upset_time + 10p} {hit_cycles})
.model dco_fit dco_phase period_base={period_base} band_weight5={band_weight5} band_weight4={band_weight4}
+ band_weight3={band_weight3} band_weight2={band_weight2} band_weight1={band_weight1} band_weight0={band_weight0}
+ band_bend2={band_bend2} band_bend3={band_bend3} band_bend4={band_bend4}
+ fine_slope={fine_slope} fine_curve={fine_curve} fine_cube={fine_cube} fc={fc}

* counter: half the DCO's cycles modulo 64, one bit a source, sampled by the
* reference retimed 300 ps late as on transistors; count_phase sets where the
* DCO's cycles fall against the reference
Vretime ref_rt 0 PULSE(0 1 1.3n 10p 10p 1990p 4n)
Bcount5 count5 0 V=floor((fc*time + V(phase) + count_phase)/64) - 2*floor((fc*time + V(phase) + count_phase)/128)
Bcount4 count4 0 V=floor((fc*time + V(phase) + count_phase)/32) - 2*floor((fc*time + V(phase) + count_phase)/64)
Bcount3 count3 0 V=floor((fc*time + V(phase) + count_phase)/16) - 2*floor((fc*time + V(phase) + count_phase)/32)
Bcount2 count2 0 V=floor((fc*time + V(phase) + count_phase)/8) - 2*floor((fc*time + V(phase) + count_phase)/16)
Bcount1 count1 0 V=floor((fc*time + V(phase) + count_phase)/4) - 2*floor((fc*time + V(phase) + count_phase)/8)
Bcount0 count0 0 V=floor((fc*time + V(phase) + count_phase)/2) - 2*floor((fc*time + V(phase) + count_phase)/4)
Acount_levels [count5 count4 count3 count2 count1 count0 ref_rt] [total5_d total4_d total3_d total2_d total1_d total0_d ref_rt_d] bridge_in
Acount5 total5_d ref_rt_d null null count5_d null register
Acount4 total4_d ref_rt_d null null count4_d null register
Acount3 total3_d ref_rt_d null null count3_d null register
Acount2 total2_d ref_rt_d null null count2_d null register
Acount1 total1_d ref_rt_d null null count1_d null register
Acount0 total0_d ref_rt_d null null count0_d null register

* DTC: its code register takes the code on the reference edge (its own output
* edge follows) and sets the next compare. The delay in ps is a straight line over
* the code, each bit's weight beyond its share of that line, and a bow in the
* code with a knee over the first dozen codes.
Adtc7 code7_d ref_d null null dtc7_d null register
Adtc6 code6_d ref_d null null dtc6_d null register
Adtc5 code5_d ref_d null null dtc5_d null register
Adtc4 code4_d ref_d null null dtc4_d null register
Adtc3 code3_d ref_d null null dtc3_d null register
Adtc2 code2_d ref_d null null dtc2_d null register
Adtc1 code1_d ref_d null null dtc1_d null register
Adtc0 code0_d ref_d null null dtc0_d null register
.model register d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=100p fall_delay=100p
Adtc_levels [dtc7_d dtc6_d dtc5_d dtc4_d dtc3_d dtc2_d dtc1_d dtc0_d] [dtc7 dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0] bridge_out
Bcode dtc_code 0 V=128*V(dtc7) + 64*V(dtc6) + 32*V(dtc5) + 16*V(dtc4) + 8*V(dtc3) + 4*V(dtc2) + 2*V(dtc1) + V(dtc0)
Bdelay delay 0 V=1e12*(dtc_delay + dtc_lsb*V(dtc_code)
+ + dtc_bit7*V(dtc7) + dtc_bit6*V(dtc6) + dtc_bit5*V(dtc5) + dtc_bit4*V(dtc4)
+ + dtc_bit3*V(dtc3) + dtc_bit2*V(dtc2) + dtc_bit1*V(dtc1) + dtc_bit0*V(dtc0)
+ + dtc_square*(V(dtc_code)/255)*(V(dtc_code)/255) + dtc_cube*(V(dtc_code)/255)*(V(dtc_code)/255)*(V(dtc_code)/255)
+ + dtc_knee*exp(-V(dtc_code)/12))

* Divider: its next edge is due when the DCO's phase reaches threshold, which
* is kept in cycles against fc times the reference edge, so it moves by
* 16 + p - N.f at each update. p is read late in the interval it sets, as on
* transistors. While the release is pending after div_rst falls, the threshold
* is placed so that the compare is start_error off, or restart_error off after
* the upset. The master follows next
* only below 0.2 of the update clock and the threshold follows the master only
* above 0.8, so the two never move together on a clock edge.
Ahold div_rst_d ref_d null null hold_d null register
Adivider_levels [hold_d p3_d p2_d p1_d p0_d] [hold p3 p2 p1 p0] bridge_out
Bnext next 0 V=V(hold)*(V(phase) + fc*(1e-12*V(delay) + start_error
+ + (restart_error - start_error)*u(time - upset_time)))
+ + (1 - V(hold))*(V(threshold) + 16 + 8*V(p3) + 4*V(p2) + 2*V(p1) + V(p0) - nword)
Bmaster 0 master I=1e-15/3e-12*0.5*(1 + tanh((0.2 - V(update))/0.02))*(V(next) - V(master))
Cmaster master 0 1f
Rmaster master 0 1e15
Bthreshold 0 threshold I=1e-15/3e-12*0.5*(1 + tanh((V(update) - 0.8)/0.02))*(V(master) - V(threshold))
Cthreshold threshold 0 1f
Rthreshold threshold 0 1e15

* Detector: the divider edge minus the DTC edge in ps, which holds still over
* a cycle while the loop is near lock, against the offset, sampled on the
* reference edge; q = 1 when the divider edge comes first
Blag lag 0 V=1e12*(V(threshold) - V(phase))/fc - V(delay)
Bcompare compare 0 V=0.5*(1 + tanh((1e12*detector_offset - V(lag))/1e-3))
Acompare [compare] [compare_d] bridge_in
Adetector compare_d ref_d null null q_d null detector_latch
.model detector_latch d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=200p fall_delay=200p

* analog copies of what the bench reads
Aobserved [q_d gear1_d gear0_d div_rst_d] [q gear1 gear0 div_rst] bridge_out

.save v(lag) v(phase) v(threshold) v(delay) v(hold) v(q) v(p3) v(p2) v(p1) v(p0) v(master) v(gear1) v(gear0)
+ v(fine7) v(fine6) v(fine5) v(fine4) v(fine3) v(fine2) v(fine1) v(fine0) v(div_rst)
+ v(unary3) v(unary2) v(unary1) v(unary0)
+ v(band5) v(band4) v(band3) v(band2) v(band1) v(band0)
.tran 5p 804n 0 20p
.control
pre_osdi build/model/dco_phase.osdi
run
write build/model_loop.raw
.endc
.end
