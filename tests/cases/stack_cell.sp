.subckt stack_cell d g vdd
Mtop mid g vdd vdd pmos_lvt l=20n nfin=4 $ upper gate
Mbottom d g mid vdd pmos_lvt l=40n nfin=4
.ends
