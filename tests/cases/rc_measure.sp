rc divider measured from a control block
vin in 0 pwl(0 0 1p 1)
r1 in out 1k
r2 out 0 1k
c1 out 0 1p
.control
tran 1p 5n 0 5p
meas tran settle_error find v(out) at=0.5n
write rc_measure.raw v(out)
.endc
.end
