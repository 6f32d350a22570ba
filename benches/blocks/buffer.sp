* clock buffer into the converter's clock load, from tap_src

.include tap.sp

vss vss 0 0
vddb vddb 0 pwl(0 0 0.1n {vdd})
vbuf vdd_buf 0 pwl(0 0 0.1n {vdd})

xdut in out vdd_buf vss clk_buffer
cload out vss {50f*cap_scale}

.options klu abstol=1e-10 cshunt=1e-17
