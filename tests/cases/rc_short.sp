rc divider stopping at 2 ns
vin in 0 pwl(0 0 1p 1)
r1 in out 1k
r2 out 0 1k
c1 out 0 1p
.tran 1p 2n 0 5p
.end
