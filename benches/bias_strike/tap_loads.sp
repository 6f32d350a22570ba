* first gate of each block on the tap, each with its own next stage as its load

.param wire_load={0.15f*cap_scale*wire_scale}

* divider cell 0: the clock gates of its state and modulus stages (9 fins each way)
nloaddivp div_first tap vdd vdd pmos_lvt l=20n nfin=9
nloaddivn div_first tap 0 0 nmos_lvt l=20n nfin=9
nloaddivp2 div_next div_first vdd vdd pmos_lvt l=20n nfin=3
nloaddivn2 div_next div_first 0 0 nmos_lvt l=20n nfin=3

* counter stage 1: its clock gates
nloadcntp cnt_first tap vdd vdd pmos_lvt l=20n nfin=4
nloadcntn cnt_first tap 0 0 nmos_lvt l=20n nfin=5
nloadcntp2 cnt_next cnt_first vdd vdd pmos_lvt l=20n nfin=3
nloadcntn2 cnt_next cnt_first 0 0 nmos_lvt l=20n nfin=3

* clock buffer: its first inverter into its second
nloadbufp buf_first tap vdd vdd pmos_lvt l=20n nfin=2
nloadbufn buf_first tap 0 0 nmos_lvt l=20n nfin=2
nloadbufp2 buf_next buf_first vdd vdd pmos_lvt l=20n nfin=6
nloadbufn2 buf_next buf_first 0 0 nmos_lvt l=20n nfin=6

cw_div_first div_first 0 {wire_load}
cw_div_next div_next 0 {wire_load}
cw_cnt_first cnt_first 0 {wire_load}
cw_cnt_next cnt_next 0 {wire_load}
cw_buf_first buf_first 0 {wire_load}
cw_buf_next buf_next 0 {wire_load}
