.subckt tspc_div23 clk p mod_in rst fo fo_b mod_out vdd vss
* state flop, q <= not (q or (m and p))
mp1 au q vdd vdd pmos_lvt l=20n nfin=3
mp2 av mod_out au vdd pmos_lvt l=20n nfin=3
mp3 av p au vdd pmos_lvt l=20n nfin=3
mp4 xa clk av vdd pmos_lvt l=20n nfin=3
mn1 xa q vss vss nmos_lvt l=20n nfin=2
mn2 xa p aw vss nmos_lvt l=20n nfin=2 $ m switches after the edge, so it sits below p to avoid sharing charge onto xa
mn3 aw mod_out vss vss nmos_lvt l=20n nfin=2
mp5 ap clk vdd vdd pmos_lvt l=20n nfin=2
mp6 ya rst ap vdd pmos_lvt l=20n nfin=2
mn4 ya rst vss vss nmos_lvt l=20n nfin=1
mn5 ya xa ae vss nmos_lvt l=20n nfin=2
mn6 ae clk vss vss nmos_lvt l=20n nfin=2
mp7 q ya vdd vdd pmos_lvt l=20n nfin=3
mn7 q clk ah vss nmos_lvt l=20n nfin=3 $ clock device on top keeps q off this stack node while it holds
mn8 ah ya vss vss nmos_lvt l=20n nfin=3

* modulus flop, m <= q and mod_in
mp8 bu q vdd vdd pmos_lvt l=20n nfin=2
mp9 bu mod_in vdd vdd pmos_lvt l=20n nfin=2
mp10 xb clk bu vdd pmos_lvt l=20n nfin=2
mn9 xb q bw vss nmos_lvt l=20n nfin=2
mn10 bw mod_in vss vss nmos_lvt l=20n nfin=2
mp11 bp clk vdd vdd pmos_lvt l=20n nfin=2
mp12 yb rst bp vdd pmos_lvt l=20n nfin=2
mn11 yb rst vss vss nmos_lvt l=20n nfin=1
mn12 yb xb be vss nmos_lvt l=20n nfin=2
mn13 be clk vss vss nmos_lvt l=20n nfin=2
mp13 mb yb vdd vdd pmos_lvt l=20n nfin=2
mn14 mb clk bh vss nmos_lvt l=20n nfin=2 $ clock device on top keeps q off this stack node while it holds
mn15 bh yb vss vss nmos_lvt l=20n nfin=2
mp14 mod_out mb vdd vdd pmos_lvt l=20n nfin=2
mn16 mod_out mb vss vss nmos_lvt l=20n nfin=2

* keeper and outputs
mp15 qb q vdd vdd pmos_lvt l=20n nfin=2
mn17 qb q vss vss nmos_lvt l=20n nfin=2
mp16 fo qb vdd vdd pmos_lvt l=20n nfin=3
mn18 fo qb vss vss nmos_lvt l=20n nfin=3
mn19 q vdd qt vss nmos_lvt l=20n nfin=2 $ always-on pass gate matches the inverter in the fo path
mp17 q vss qt vdd pmos_lvt l=20n nfin=2
mp18 fo_b qt vdd vdd pmos_lvt l=20n nfin=3
mn20 fo_b qt vss vss nmos_lvt l=20n nfin=3

* wire loads
cw1 au vss {0.15f*cap_scale*wire_scale}
cw2 av vss {0.15f*cap_scale*wire_scale}
cw3 xa vss {0.15f*cap_scale*wire_scale}
cw4 aw vss {0.15f*cap_scale*wire_scale}
cw5 ap vss {0.15f*cap_scale*wire_scale}
cw6 ya vss {0.15f*cap_scale*wire_scale}
cw7 ae vss {0.15f*cap_scale*wire_scale}
cw8 q vss {0.15f*cap_scale*wire_scale}
cw9 ah vss {0.15f*cap_scale*wire_scale}
cw10 bu vss {0.15f*cap_scale*wire_scale}
cw11 xb vss {0.15f*cap_scale*wire_scale}
cw12 bw vss {0.15f*cap_scale*wire_scale}
cw13 bp vss {0.15f*cap_scale*wire_scale}
cw14 yb vss {0.15f*cap_scale*wire_scale}
cw15 be vss {0.15f*cap_scale*wire_scale}
cw16 mb vss {0.15f*cap_scale*wire_scale}
cw17 bh vss {0.15f*cap_scale*wire_scale}
cw18 mod_out vss {0.15f*cap_scale*wire_scale}
cw19 qb vss {0.15f*cap_scale*wire_scale}
cw20 fo vss {0.15f*cap_scale*wire_scale}
cw21 qt vss {0.15f*cap_scale*wire_scale}
cw22 fo_b vss {0.15f*cap_scale*wire_scale}
.ends tspc_div23
