* tap clock through a kit buffer, from tap_src

.param wire_load={0.15f*cap_scale*wire_scale}

xtap vss vddb tap_src in BUFx2_ASAP7_75t_R
cw_in in vss {wire_load}
