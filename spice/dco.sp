.subckt dco band5 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ unary7 unary6 unary5 unary4 unary3 unary2 unary1 unary0 i_fine i_unit tap vdd vss
Xring band5 band4 band3 band2 band1 band0 i_fine tap vdd vss ring
Xdac fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 unary7 unary6 unary5 unary4 unary3 unary2 unary1 unary0
+ i_unit i_fine vdd vss fine_dac
.ends
