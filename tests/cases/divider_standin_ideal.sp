* stand-in divider read-point deck on ideal sources at 0.7 V, without the kit:
* the sources tap_src, p<k>_src, rel_src and div_rst_src drive the stand-in
* directly, and its outputs carry 1 fF each
.param vdd=0.7
vss vss 0 0
vdd vdd 0 {vdd}
vw_tap tap_src tap 0
vw_p3 p3 0 0
vw_p2 p2_src p2 0
vw_p1 p1_src p1 0
vw_p0 p0_src p0 0
vw_rel rel_src rel 0
vw_div_rst div_rst_src div_rst 0
cout out 0 1f
cout_b out_b 0 1f
