* first gate of each block on the dco tap, each loaded by its own next stage, on the supply given

.subckt tap_loads tap vdd vss

* divider cell 0 clock gates, mp4 mp5 mp10 mp11 and mn6 mn7 mn13 mn14 of tspc_div23
ndivp div_first tap vdd vdd pmos_lvt l=20n nfin=9
ndivn div_first tap vss vss nmos_lvt l=20n nfin=9

* fo0: the clock gates of cell 1 (9 each way) and cell 0's own mp1 mp8 and mn1 mn9
ndivp_next div_next div_first vdd vdd pmos_lvt l=20n nfin=14
ndivn_next div_next div_first vss vss nmos_lvt l=20n nfin=13

* counter stage 1 clock gates, mp2 mp3 and mn3 mn4 of dco_counter
ncntp cnt_first tap vdd vdd pmos_lvt l=20n nfin=4
ncntn cnt_first tap vss vss nmos_lvt l=20n nfin=5

* s1: stage 2's clock gates, stage 1's own mp1 mn1 and the retimer's b1 inverter
ncntp_next cnt_next cnt_first vdd vdd pmos_lvt l=20n nfin=7
ncntn_next cnt_next cnt_first vss vss nmos_lvt l=20n nfin=8

* clock buffer first inverter into its second
nbufp buf_first tap vdd vdd pmos_lvt l=20n nfin=2
nbufn buf_first tap vss vss nmos_lvt l=20n nfin=2
nbufp_next buf_next buf_first vdd vdd pmos_lvt l=20n nfin=6
nbufn_next buf_next buf_first vss vss nmos_lvt l=20n nfin=6

cw_div_first div_first vss {0.15f*cap_scale*wire_scale}
cw_div_next div_next vss {0.15f*cap_scale*wire_scale}
cw_cnt_first cnt_first vss {0.15f*cap_scale*wire_scale}
cw_cnt_next cnt_next vss {0.15f*cap_scale*wire_scale}
cw_buf_first buf_first vss {0.15f*cap_scale*wire_scale}
cw_buf_next buf_next vss {0.15f*cap_scale*wire_scale}

* the gates after each next stage, at 0.058 fF a fin (an lvt inverter's input charge over a swing at tt)
* fo1: cell 2's clock gates and cell 1's own mp1 mp8 mn1 mn9, 27 fins
cg_div_next div_next vss 1.57f
* s2: stage 3's clock gates, stage 2's own mp5 mn6 and the count0 sampler's mp37 mn45, 17 fins
cg_cnt_next cnt_next vss 0.99f
* the buffer's third inverter, 36 fins
cg_buf_next buf_next vss 2.09f
.ends tap_loads
