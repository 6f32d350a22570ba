* dco counter, clocked by tap_src and sampled by ref_src through kit buffers

.include tap.sp

vss vss 0 0
vddb vddb 0 {vdd}
vcnt vdd_cnt 0 {vdd}

xref vss vddb ref_src ref BUFx2_ASAP7_75t_R
cw_ref ref vss {wire_load}

xdut in ref ref_rt count5 count4 count3 count2 count1 count0 vdd_cnt vss dco_counter

* The counter has no reset, so its stages start from count zero with their clocks low,
* because a node left at mid-rail by a supply ramp makes the next stage ring until its
* clock arrives.
.ic v(xdut.s1)=0 v(xdut.x1)={vdd} v(xdut.y1)={vdd} v(xdut.s2)=0 v(xdut.x2)={vdd} v(xdut.y2)={vdd}
.ic v(xdut.s3)=0 v(xdut.x3)={vdd} v(xdut.y3)={vdd} v(xdut.s4)=0 v(xdut.x4)={vdd} v(xdut.y4)={vdd}
.ic v(xdut.s5)=0 v(xdut.x5)={vdd} v(xdut.y5)={vdd} v(xdut.s6)=0 v(xdut.x6)={vdd} v(xdut.y6)={vdd}
.ic v(xdut.s7)=0 v(xdut.x7)={vdd} v(xdut.y7)={vdd}

* one logic input on each output
nloadn_ref_rt vss ref_rt vss vss nmos_lvt l=20n nfin=2
nloadp_ref_rt vddb ref_rt vddb vddb pmos_lvt l=20n nfin=2
nloadn_count5 vss count5 vss vss nmos_lvt l=20n nfin=2
nloadp_count5 vddb count5 vddb vddb pmos_lvt l=20n nfin=2
nloadn_count4 vss count4 vss vss nmos_lvt l=20n nfin=2
nloadp_count4 vddb count4 vddb vddb pmos_lvt l=20n nfin=2
nloadn_count3 vss count3 vss vss nmos_lvt l=20n nfin=2
nloadp_count3 vddb count3 vddb vddb pmos_lvt l=20n nfin=2
nloadn_count2 vss count2 vss vss nmos_lvt l=20n nfin=2
nloadp_count2 vddb count2 vddb vddb pmos_lvt l=20n nfin=2
nloadn_count1 vss count1 vss vss nmos_lvt l=20n nfin=2
nloadp_count1 vddb count1 vddb vddb pmos_lvt l=20n nfin=2
nloadn_count0 vss count0 vss vss nmos_lvt l=20n nfin=2
nloadp_count0 vddb count0 vddb vddb pmos_lvt l=20n nfin=2

.options klu abstol=1e-10 cshunt=1e-17
