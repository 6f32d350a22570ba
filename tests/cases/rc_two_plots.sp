rc divider, an operating point and a transient, which ngspice writes as two plots of one raw file
vin in 0 pwl(0 0 1p 1)
r1 in out 1k
r2 out 0 1k
c1 out 0 1p
.save v(in) v(out)
.op
.tran 1p 2n 0 5p
.end
