mayvane phase-domain loop model

* Run by hand from the project root after make build: ngspice -b benches/model/loop.sp
* The values below are the tt ones of a model bench run. The bench writes its own
* copy at each corner with the parameters it measures, the registers in sim_args,
* absolute paths and the stop time.

* frequency, DCO line at its lock codes, DTC, detector and start
.param fc=4.5625e9 nword=18.25
.param f_lock=4.5006e9 band_lock=23 fine_lock=104 band_gain=-1.032e8 fine_gain=1.592e6
.param dtc_delay=108.17p dtc_lsb=1.6537p detector_offset=-0.118p start_error=-10p

* reference, the divider's update one and a half nanoseconds before each of its
* edges, and the reset, released after the first reference edge
Vref ref 0 PULSE(0 1 1n 10p 10p 1990p 4n)
Vupdate update 0 PULSE(0 1 3.5n 10p 10p 990p 4n)
Vreset rst_n 0 PWL(0 0 2n 0 2.02n 1)
Ainputs [ref rst_n] [ref_d rst_n_d] bridge_in
.model bridge_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
Azero low_d tie_low
.model tie_low d_pulldown

* logic: the RTL in Icarus, outputs in the port order of pll_cosim; count is
* not read on the preset path that the deck runs, so it is held at zero
Alogic [ref_d rst_n_d q_d low_d low_d low_d low_d low_d low_d]
+ [band5_d band4_d band3_d band2_d band1_d band0_d
+ fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d
+ p3_d p2_d p1_d p0_d
+ code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d div_rst_d
+ gear1_d gear0_d
+ word13_d word12_d word11_d word10_d word9_d word8_d word7_d word6_d word5_d word4_d word3_d word2_d word1_d word0_d] pll_logic
.model pll_logic d_cosim simulation="ivlng" delay=20p
+ sim_args=["build/rtl/pll_cosim.vvp" "+nint=18" "+nfrac=16384" "+gain=133" "+band=23" "+fine=142" "+fraction=58" "+kp=9" "+gear=3" "+length=32" "+preset=2"]

* DCO: frequency from the codes, integrated into excess phase in cycles against fc
Acodes [band5_d band4_d band3_d band2_d band1_d band0_d
+ fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d] [band5 band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=20p t_fall=20p
Ndco band5 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 phase 0 dco_line
.model dco_line dco_phase f_lock={f_lock} band_lock={band_lock} fine_lock={fine_lock}
+ band_gain={band_gain} fine_gain={fine_gain} fc={fc}

* DTC: its code register takes the code on the reference edge (its own output
* edge follows by d + code x lsb) and sets the next compare; delay in ps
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
Bdelay delay 0 V=1e12*dtc_delay + 1e12*dtc_lsb*(128*V(dtc7) + 64*V(dtc6) + 32*V(dtc5) + 16*V(dtc4)
+ + 8*V(dtc3) + 4*V(dtc2) + 2*V(dtc1) + V(dtc0))

* Divider: its next edge is due when the DCO's phase reaches threshold, which
* is kept in cycles against fc times the reference edge, so it moves by
* 16 + p - N.f at each update. p is read late in the interval it sets, as on
* transistors. While the release is pending after div_rst falls, the threshold
* is placed so that the compare is start_error off. The master follows next
* only below 0.2 of the update clock and the threshold follows the master only
* above 0.8, so the two never move together on a clock edge.
Ahold div_rst_d ref_d null null hold_d null register
Adivider_levels [hold_d p3_d p2_d p1_d p0_d] [hold p3 p2 p1 p0] bridge_out
Bnext next 0 V=V(hold)*(V(phase) + fc*(1e-12*V(delay) + start_error))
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
Aobserved [q_d gear1_d gear0_d] [q gear1 gear0] bridge_out

.save v(lag) v(phase) v(threshold) v(delay) v(hold) v(q) v(p3) v(p2) v(p1) v(p0) v(master) v(gear1) v(gear0) v(fine7) v(fine6) v(fine5) v(fine4) v(fine3) v(fine2) v(fine1) v(fine0)
.tran 5p 804n 0 20p
.control
pre_osdi build/model/dco_phase.osdi
run
write build/model_loop.raw
.endc
.end
