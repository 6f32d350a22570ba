* an instance with one node too few

.subckt leaf in out vdd vss
Mdown out in vss vss nmos_lvt l=20n nfin=2
.ends

xone in out vdd leaf
