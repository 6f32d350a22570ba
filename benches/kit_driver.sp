* one kit buffer's own edge and its drive resistance

.param wire_load={0.15f*cap_scale*wire_scale}

vss vss 0 0
vsup vdd 0 pwl(0 0 100p {vdd})
vin in 0 pwl(0 0 1n 0 1.02n {vdd} 2n {vdd} 2.02n 0)

* the same input into two buffers, one with a known load added
xlight vss vdd in light BUFx2_ASAP7_75t_R
xheavy vss vdd in heavy BUFx2_ASAP7_75t_R
cw_in in vss {wire_load}
cw_light light vss {wire_load}
cw_heavy heavy vss {wire_load}
cadded heavy vss {added_load}

.options abstol=1e-10 cshunt=1e-17
