rc low-pass at its corner frequency
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1p
.ac lin 1 159.1549431e6 159.1549431e6
.end
