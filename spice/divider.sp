.subckt divider in p3 p2 p1 p0 rel div_rst out out_b vdd vss

xrelease rel div_rst rst vdd vss div_release

* modulus chain, lsb cell first
xcell0 in p0 mod1 rst fo0 fo0_b mod0 vdd vss tspc_div23
xcell1 fo0 p1 mod2 rst fo1 fo1_b mod1 vdd vss tspc_div23
xcell2 fo1 p2 mod3 rst fo2 fo2_b mod2 vdd vss tspc_div23
xcell3 fo2 p3 vdd rst out out_b mod3 vdd vss tspc_div23
.ends divider
