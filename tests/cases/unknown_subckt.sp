divider through an undefined subcircuit
vin in 0 1
x1 in out missing_cell
r2 out 0 1k
.tran 1p 1n
.end
