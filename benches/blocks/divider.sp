* divider with its release, driven by kit buffers from the bench's sources
* (tap_src, p2_src, p1_src, p0_src, rel_src, div_rst_src)

.include ../../spice/divider.sp
.include tap.sp

vss vss 0 0
vddb vddb 0 pwl(0 0 0.1n {vdd})
vdiv vdd_div 0 pwl(0 0 0.1n {vdd})

* ratio, release and reset
xp3 vss vddb p3 TIELOx1_ASAP7_75t_R
cw_p3 p3 vss {wire_load}
xp2 vss vddb p2_src p2 BUFx2_ASAP7_75t_R
cw_p2 p2 vss {wire_load}
xp1 vss vddb p1_src p1 BUFx2_ASAP7_75t_R
cw_p1 p1 vss {wire_load}
xp0 vss vddb p0_src p0 BUFx2_ASAP7_75t_R
cw_p0 p0 vss {wire_load}
xrel vss vddb rel_src rel BUFx2_ASAP7_75t_R
cw_rel rel vss {wire_load}
xdiv_rst vss vddb div_rst_src div_rst BUFx2_ASAP7_75t_R
cw_div_rst div_rst vss {wire_load}

xdut in p3 p2 p1 p0 rel div_rst out out_b vdd_div vss divider

* two input devices of the detector on each output
nload_out0 vss out vss vss nmos_lvt l=20n nfin=4
nload_out1 vss out vss vss nmos_lvt l=20n nfin=4
nload_out_b0 vss out_b vss vss nmos_lvt l=20n nfin=4
nload_out_b1 vss out_b vss vss nmos_lvt l=20n nfin=4

.options klu abstol=1e-10 cshunt=1e-17
