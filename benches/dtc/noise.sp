* dtc tail current noise

* the ramp node is held at the restoring buffer's threshold with the driver on, so the
* current in vhold is the tail current that discharges the bank during an edge
vsupply vdd 0 dc {vdd} ac 1
.include bias.sp
xlow 0 vdd low TIELOx1_ASAP7_75t_R
xdtc vdd low low low low low low low low i_dtc out vdd 0 dtc
vhold xdtc.ramp 0 {vdd/2}
hsense sense 0 vhold 1

.options abstol=1e-10 itl1=1000 itl6=200

.control
op
let tail = -i(vhold)
write op.raw tail
noise v(sense) vsupply dec 20 10k 100G
setplot noise1
write noise.raw onoise_spectrum
.endc

.end
