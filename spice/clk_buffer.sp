.subckt clk_buffer in out vdd vss

mp1 n1 in vdd vdd pmos_lvt l=20n nfin=2
mn1 n1 in vss vss nmos_lvt l=20n nfin=2
mp2 n2 n1 vdd vdd pmos_lvt l=20n nfin=6
mn2 n2 n1 vss vss nmos_lvt l=20n nfin=6
mp3 n3 n2 vdd vdd pmos_lvt l=20n nfin=18
mn3 n3 n2 vss vss nmos_lvt l=20n nfin=18
mp4 out n3 vdd vdd pmos_lvt l=20n nfin=54
mn4 out n3 vss vss nmos_lvt l=20n nfin=54

* wire loads
cw1 n1 vss {0.15f*cap_scale*wire_scale}
cw2 n2 vss {0.15f*cap_scale*wire_scale}
cw3 n3 vss {0.15f*cap_scale*wire_scale}
cw4 out vss {0.15f*cap_scale*wire_scale}
.ends clk_buffer
