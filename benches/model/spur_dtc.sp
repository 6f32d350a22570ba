* dtc at the codes of the spur's table, in the dtc bench's circuit

* dtc with its bias, the release stage and the detector on its output
.include ../dtc/bench.sp

* the dtc bench's solver set
.options klu abstol=1e-10 chgtol=1e-17 trtol=1
.save v(ref) v(out)
