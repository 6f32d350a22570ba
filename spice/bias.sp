.subckt bias en i_fine i_unit i_dtc vdd vss

* enable
Menp en_b en vdd vdd pmos_lvt l=20n nfin=2
Menn en_b en vss vss nmos_lvt l=20n nfin=16 $ low on-resistance, its thermal noise reaches i_fine through the gate

* pull-up replica of a band stage, switched on by en, into the reference diode
Mreplica ref en_b vdd vdd pmos_lvt l=20n nfin=16 $ a band-stage PMOS at 1/20, about 0.5 mA at tt
Mrefdiode ref ref vss vss nmos_lvt l=20n nfin=128 $ holds ref near 0.33 V, mid-swing of a band stage
Mrefoff ref en_b vss vss nmos_lvt l=20n nfin=2

* i_fine source
* the band-stage pull-up replica drives the ring's diode itself, with no mirror between, and is
* stacked two high to double its gate area against flicker
Mfinetop finestack en_b vdd vdd pmos_lvt l=20n nfin=107 $ 1.75 mA at tt, tracks the band stages as Mreplica does
Mfinebottom i_fine en_b finestack vdd pmos_lvt l=20n nfin=107

* i_unit sink
Munit i_unit ref vss vss nmos_lvt l=20n nfin=192 $ 0.80 mA at tt and 0.52 mA at slow, near the dac's full scale

* i_dtc source
Mdtcsink dtcgate ref vss vss nmos_lvt l=20n nfin=4
Mdtcdiode dtcgate dtcgate vdd vdd pmos_lvt l=20n nfin=4
Mdtcout i_dtc dtcgate vdd vdd pmos_lvt l=20n nfin=4

* wire load
Cwire_en_b en_b vss {0.15f*cap_scale*wire_scale}
Cwire_ref ref vss {0.15f*cap_scale*wire_scale}
Cwire_dtcgate dtcgate vss {0.15f*cap_scale*wire_scale}
Cwire_finestack finestack vss {0.15f*cap_scale*wire_scale}
Cwire_i_fine i_fine vss {0.15f*cap_scale*wire_scale}
Cwire_i_unit i_unit vss {0.15f*cap_scale*wire_scale}
Cwire_i_dtc i_dtc vss {0.15f*cap_scale*wire_scale}
.ends
