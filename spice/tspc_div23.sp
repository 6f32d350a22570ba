.subckt tspc_div23 clk p mod_in rst fo mod_out vdd vss

* state, fo <= not (fo or (mod_out and p))
mp1 au fo vdd vdd pmos_lvt l=20n nfin=3 $ three in series, so wider
mp2 av mod_out au vdd pmos_lvt l=20n nfin=3
mp3 av p au vdd pmos_lvt l=20n nfin=3
mp4 xa clk av vdd pmos_lvt l=20n nfin=3
mn1 xa fo vss vss nmos_lvt l=20n nfin=2
mn2 xa p aw vss nmos_lvt l=20n nfin=2 $ mod_out switches just after the edge, so it sits below p to keep aw off xa
mn3 aw mod_out vss vss nmos_lvt l=20n nfin=2
mp5 ap clk vdd vdd pmos_lvt l=20n nfin=2
mp6 ya rst ap vdd pmos_lvt l=20n nfin=2
mn4 ya rst vss vss nmos_lvt l=20n nfin=1
mn5 ya xa ae vss nmos_lvt l=20n nfin=2
mn6 ae clk vss vss nmos_lvt l=20n nfin=2
mp7 fo ya vdd vdd pmos_lvt l=20n nfin=3
mn7 fo clk ah vss nmos_lvt l=20n nfin=3 $ clock device on top, so the held output never shares charge with the stack node
mn8 ah ya vss vss nmos_lvt l=20n nfin=3

* modulus, mod_out <= fo and mod_in
mp8 bu fo vdd vdd pmos_lvt l=20n nfin=2
mp9 bu mod_in vdd vdd pmos_lvt l=20n nfin=2
mp10 xb clk bu vdd pmos_lvt l=20n nfin=2
mn9 xb fo bw vss nmos_lvt l=20n nfin=2
mn10 bw mod_in vss vss nmos_lvt l=20n nfin=2
mp11 bp clk vdd vdd pmos_lvt l=20n nfin=2
mp12 yb rst bp vdd pmos_lvt l=20n nfin=2
mn11 yb rst vss vss nmos_lvt l=20n nfin=1
mn12 yb xb be vss nmos_lvt l=20n nfin=2
mn13 be clk vss vss nmos_lvt l=20n nfin=2
mp13 mb yb vdd vdd pmos_lvt l=20n nfin=2
mn14 mb clk bh vss nmos_lvt l=20n nfin=2
mn15 bh yb vss vss nmos_lvt l=20n nfin=2
mp14 mod_out mb vdd vdd pmos_lvt l=20n nfin=2
mn16 mod_out mb vss vss nmos_lvt l=20n nfin=2

* wire loads
cw1 au vss {0.15f*cap_scale*wire_scale}
cw2 av vss {0.15f*cap_scale*wire_scale}
cw3 xa vss {0.15f*cap_scale*wire_scale}
cw4 aw vss {0.15f*cap_scale*wire_scale}
cw5 ap vss {0.15f*cap_scale*wire_scale}
cw6 ya vss {0.15f*cap_scale*wire_scale}
cw7 ae vss {0.15f*cap_scale*wire_scale}
cw8 fo vss {0.15f*cap_scale*wire_scale}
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
.ends tspc_div23
