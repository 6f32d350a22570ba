rc divider step response
vin in 0 pwl(0 0 1p 1)
r1 in out 1k
r2 out 0 1k
c1 out 0 1p
.save v(in) v(out)
.tran 1p 5n 0 5p
.end
