.subckt div_release rel div_rst fo rst out out_b vdd vss

* release, z <= div_rst on rising rel, set while div_rst is high
mp1 rb div_rst vdd vdd pmos_lvt l=20n nfin=2
mn1 rb div_rst vss vss nmos_lvt l=20n nfin=2
mp2 ru rb vdd vdd pmos_lvt l=20n nfin=2
mp3 x rel ru vdd pmos_lvt l=20n nfin=2
mn2 x rb vss vss nmos_lvt l=20n nfin=2
mp4 rp rel vdd vdd pmos_lvt l=20n nfin=2
mp5 y div_rst rp vdd pmos_lvt l=20n nfin=2
mn3 y div_rst vss vss nmos_lvt l=20n nfin=1
mn4 y x re vss nmos_lvt l=20n nfin=2
mn5 re rel vss vss nmos_lvt l=20n nfin=2
mp6 z y vdd vdd pmos_lvt l=20n nfin=2
mn6 z rel rh vss nmos_lvt l=20n nfin=2
mn7 rh y vss vss nmos_lvt l=20n nfin=2
mp7 zb z vdd vdd pmos_lvt l=20n nfin=2
mn8 zb z vss vss nmos_lvt l=20n nfin=2
mp8 rst zb vdd vdd pmos_lvt l=20n nfin=4 $ reset gates of eight flops
mn9 rst zb vss vss nmos_lvt l=20n nfin=4

* output pair
mp9 fb fo vdd vdd pmos_lvt l=20n nfin=2
mn10 fb fo vss vss nmos_lvt l=20n nfin=2
mp10 out fb vdd vdd pmos_lvt l=20n nfin=3
mn11 out fb vss vss nmos_lvt l=20n nfin=3
mn12 fo vdd ft vss nmos_lvt l=20n nfin=2 $ always-on pass gate stands in for the first inverter of the out path
mp11 fo vss ft vdd pmos_lvt l=20n nfin=2
mp12 out_b ft vdd vdd pmos_lvt l=20n nfin=3
mn13 out_b ft vss vss nmos_lvt l=20n nfin=3

* wire loads
cw1 rb vss {0.15f*cap_scale*wire_scale}
cw2 ru vss {0.15f*cap_scale*wire_scale}
cw3 x vss {0.15f*cap_scale*wire_scale}
cw4 rp vss {0.15f*cap_scale*wire_scale}
cw5 y vss {0.15f*cap_scale*wire_scale}
cw6 re vss {0.15f*cap_scale*wire_scale}
cw7 z vss {0.15f*cap_scale*wire_scale}
cw8 rh vss {0.15f*cap_scale*wire_scale}
cw9 zb vss {0.15f*cap_scale*wire_scale}
cw10 rst vss {0.15f*cap_scale*wire_scale}
cw11 fb vss {0.15f*cap_scale*wire_scale}
cw12 out vss {0.15f*cap_scale*wire_scale}
cw13 fo vss {0.15f*cap_scale*wire_scale}
cw14 ft vss {0.15f*cap_scale*wire_scale}
cw15 out_b vss {0.15f*cap_scale*wire_scale}
.ends div_release
