* dtc tail current noise

* The reference sits at its settled point with ref low, so that the share and the sink are on.
* rshare carries the switched capacitor's mean current, 2 Cshare (vdd - trip) f_ref while the sink
* is on, and its thermal noise stands for the capacitor's sampled noise. vbridge closes the
* integrator, whose hold gate is open while ref is low. The tail node is held where it sits as the
* ramp crosses the trip point, so the current in vhold is the tail current of an edge.
vsupply vdd 0 dc {vdd} ac 1
.include bias.sp
xlow 0 vdd low TIELOx1_ASAP7_75t_R
xdtc low low low low low low low low low i_dtc out vdd 0 dtc
rshare vdd xdtc.share {1/(2*600f*cap_scale*250meg)}
vbridge xdtc.ampout xdtc.amp 0
vhold xdtc.tail 0 0.14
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
