* charge drawn by a kit buffer's input on each edge, with another kit buffer as its load

vsup vdd 0 pwl(0 0 100p {vdd})
vin drive 0 pwl(0 0 1n 0 1.02n {vdd} 2n {vdd} 2.02n 0)
vmeter drive in 0

xcell 0 vdd in out BUFx2_ASAP7_75t_R
xnext 0 vdd out next BUFx2_ASAP7_75t_R

* no cshunt, which adds 0.01 fF on every node of the cell's extracted input network
.options abstol=1e-10
