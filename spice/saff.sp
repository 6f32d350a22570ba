.subckt saff clk d d_b q q_b vdd vss

* data delay
Msample_dp sample_d d_b vdd vdd pmos_lvt l=20n nfin=1
Msample_dn sample_d d_b vss vss nmos_lvt l=20n nfin=1
Msample_dbp sample_db d vdd vdd pmos_lvt l=20n nfin=1
Msample_dbn sample_db d vss vss nmos_lvt l=20n nfin=1
Csample_d sample_d vss {0.28f*cap_scale} $ matches the data delay to the latch's sampling delay, offset near 0 ps at tt
Csample_db sample_db vss {0.28f*cap_scale}

* strongarm latch
Mtail tail clk vss vss nmos_lvt l=20n nfin=4
Minput_d node_d sample_d tail vss nmos_lvt l=20n nfin=4
Minput_db node_db sample_db tail vss nmos_lvt l=20n nfin=4
Mcross_nd set_b reset_b node_d vss nmos_lvt l=20n nfin=2
Mcross_ndb reset_b set_b node_db vss nmos_lvt l=20n nfin=2
Mcross_pd set_b reset_b vdd vdd pmos_lvt l=20n nfin=2
Mcross_pdb reset_b set_b vdd vdd pmos_lvt l=20n nfin=2
Mshort node_d vdd node_db vss nmos_lvt l=20n nfin=1 $ keeps a path to ground for the losing side once the data has flipped
Mreset_s set_b clk vdd vdd pmos_lvt l=20n nfin=2
Mreset_r reset_b clk vdd vdd pmos_lvt l=20n nfin=2
Mreset_d node_d clk vdd vdd pmos_lvt l=20n nfin=2
Mreset_db node_db clk vdd vdd pmos_lvt l=20n nfin=2

* nand sr latch
Mqp1 q set_b vdd vdd pmos_lvt l=20n nfin=1 $ single fins keep the kick into set_b and reset_b small
Mqp2 q q_b vdd vdd pmos_lvt l=20n nfin=1
Mqn1 q set_b q_stack vss nmos_lvt l=20n nfin=1
Mqn2 q_stack q_b vss vss nmos_lvt l=20n nfin=1
Mqbp1 q_b reset_b vdd vdd pmos_lvt l=20n nfin=1
Mqbp2 q_b q vdd vdd pmos_lvt l=20n nfin=1
Mqbn1 q_b reset_b q_b_stack vss nmos_lvt l=20n nfin=1
Mqbn2 q_b_stack q vss vss nmos_lvt l=20n nfin=1

* wire loads
Cwire_sample_d sample_d vss {0.15f*cap_scale*wire_scale}
Cwire_sample_db sample_db vss {0.15f*cap_scale*wire_scale}
Cwire_tail tail vss {0.15f*cap_scale*wire_scale}
Cwire_node_d node_d vss {0.15f*cap_scale*wire_scale}
Cwire_node_db node_db vss {0.15f*cap_scale*wire_scale}
Cwire_set_b set_b vss {0.15f*cap_scale*wire_scale}
Cwire_reset_b reset_b vss {0.15f*cap_scale*wire_scale}
Cwire_q_stack q_stack vss {0.15f*cap_scale*wire_scale}
Cwire_q_b_stack q_b_stack vss {0.15f*cap_scale*wire_scale}
Cwire_q q vss {0.15f*cap_scale*wire_scale}
Cwire_q_b q_b vss {0.15f*cap_scale*wire_scale}
.ends saff
