* two levels of cells for the drain search

.subckt leaf in out line vdd vss
Mup out in vdd vdd pmos_lvt l=20n nfin=3
Mdown out in vss vss nmos_lvt l=20n nfin=2 $ drain on out
Msink line in vss vss nmos_lvt l=20n nfin=5
Mstack_1 inner in vdd vdd pmos_lvt l=20n nfin=4
Mstack_2 line in inner vdd pmos_lvt l=20n
+ nfin=4
.ends

.subckt pair a y line vdd vss
x1 a mid line vdd vss leaf
x2 mid y line vdd vss leaf
Nkeep mid y mid vss nmos_lvt l=20n nfin=7 m=2
.ends

xtop in out shared vdd 0 pair
ntail shared shared 0 0 nmos_lvt l=20n nfin=11
ctail shared 0 1f
