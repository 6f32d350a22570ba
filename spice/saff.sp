.subckt saff clk d d_b q q_b vdd vss

* strongarm latch
Mtail tail clk vss vss nmos_lvt l=20n nfin=4
Minput_d node_d d tail vss nmos_lvt l=20n nfin=4
Minput_db node_db d_b tail vss nmos_lvt l=20n nfin=4
Mcross_nd set_b reset_b node_d vss nmos_lvt l=20n nfin=2
Mcross_ndb reset_b set_b node_db vss nmos_lvt l=20n nfin=2
Mcross_pd set_b reset_b vdd vdd pmos_lvt l=20n nfin=2
Mcross_pdb reset_b set_b vdd vdd pmos_lvt l=20n nfin=2
Mreset_s set_b clk vdd vdd pmos_lvt l=20n nfin=2
Mreset_r reset_b clk vdd vdd pmos_lvt l=20n nfin=2
Mreset_d node_d clk vdd vdd pmos_lvt l=20n nfin=2
Mreset_db node_db clk vdd vdd pmos_lvt l=20n nfin=2

* nand sr latch
Mqp1 q set_b vdd vdd pmos_lvt l=20n nfin=2
Mqp2 q q_b vdd vdd pmos_lvt l=20n nfin=2
Mqn1 q set_b q_stack vss nmos_lvt l=20n nfin=2
Mqn2 q_stack q_b vss vss nmos_lvt l=20n nfin=2
Mqbp1 q_b reset_b vdd vdd pmos_lvt l=20n nfin=2
Mqbp2 q_b q vdd vdd pmos_lvt l=20n nfin=2
Mqbn1 q_b reset_b q_b_stack vss nmos_lvt l=20n nfin=2
Mqbn2 q_b_stack q vss vss nmos_lvt l=20n nfin=2

* wire loads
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
