* divider on the loop's tap, loaded by the detector (sources tap_src, p<k>_src, rel_src and div_rst_src;
* the divider itself, xdut, comes with the deck)

vss vss 0 0
vdd vdd 0 pwl(0 0 100p {vdd})

xtap vss vdd tap_src tap BUFx2_ASAP7_75t_R
xp3 vss vdd p3 TIELOx1_ASAP7_75t_R
xp2 vss vdd p2_src p2 BUFx2_ASAP7_75t_R
xp1 vss vdd p1_src p1 BUFx2_ASAP7_75t_R
xp0 vss vdd p0_src p0 BUFx2_ASAP7_75t_R
xrel vss vdd rel_src rel BUFx2_ASAP7_75t_R
xdiv_rst vss vdd div_rst_src div_rst BUFx2_ASAP7_75t_R
xsaff rel out out_b q q_b vdd vss saff

.options abstol=1e-10 cshunt=1e-17
