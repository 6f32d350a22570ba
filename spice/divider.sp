.subckt divider in p3 p2 p1 p0 rel div_rst out out_b vdd vss

* modulus chain, lsb cell first (tspc_div23 clk p mod_in rst fo mod_out vdd vss)
xcell0 in p0 mod1 rst fo0 mod0 vdd vss tspc_div23
xcell1 fo0 p1 mod2 rst fo1 mod1 vdd vss tspc_div23
xcell2 fo1 p2 mod3 rst fo2 mod2 vdd vss tspc_div23
xcell3 fo2 p3 vdd rst fo3 mod3 vdd vss tspc_div23

* release retiming and output pair (div_release rel div_rst fo rst out out_b vdd vss)
xrelease rel div_rst fo3 rst out out_b vdd vss div_release
.ends divider
