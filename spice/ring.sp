.subckt ring band5 band4 band3 band2 band1 band0 i_fine tap vdd vss

* band stages
Minv1p n1 n5 vdd vdd pmos_lvt l=20n nfin=320 $ ring scale set for about 5 mW at 5 GHz with the dac
Minv1n n1 n5 vss vss nmos_lvt l=20n nfin=320
Minv2p n2 n1 vdd vdd pmos_lvt l=20n nfin=320
Minv2n n2 n1 vss vss nmos_lvt l=20n nfin=320
Minv3p n3 n2 vdd vdd pmos_lvt l=20n nfin=320
Minv3n n3 n2 vss vss nmos_lvt l=20n nfin=320
Minv4p n4 n3 vdd vdd pmos_lvt l=20n nfin=320
Minv4n n4 n3 vss vss nmos_lvt l=20n nfin=320

* fine cell
* every starving and bias device is a stack of two 20 nm gates, twice the kit's one gate length,
* to halve its flicker; a mirror ratio is a ratio of fins between stacks of the same height
Mheadp1 head_mid vbp vdd vdd pmos_lvt l=20n nfin=960 $ four times the pgate diode, 2.4 times the foot's current, so n5 swings rail to rail
Mheadp2 head vbp head_mid vdd pmos_lvt l=20n nfin=960
Mfinep n5 n4 head vdd pmos_lvt l=20n nfin=320 $ wide, so the starving devices set the current
Mfinen n5 n4 foot vss nmos_lvt l=20n nfin=320
Mfootn1 foot vbn foot_mid vss nmos_lvt l=20n nfin=335 $ 0.52 of the diode puts the fine cell near 45% of the loop delay
Mfootn2 foot_mid vbn vss vss nmos_lvt l=20n nfin=335

* fine cell bias
Mdiode1 i_fine i_fine diode_mid vss nmos_lvt l=20n nfin=640 $ 3.4 uA a fin holds i_fine near 0.36 V for the dac
Mdiode2 diode_mid i_fine vss vss nmos_lvt l=20n nfin=640
Rbiasn i_fine vbn {300*res_scale}
Cbiasn vbn vss {1000f*cap_scale} $ 0.3 ns, well inside a 4 ns update
Mpbranch1 pgate vbn pbranch_mid vss nmos_lvt l=20n nfin=213 $ a third of i_fine, so a strike on pgate is taken up within about 2 ns
Mpbranch2 pbranch_mid vbn vss vss nmos_lvt l=20n nfin=213
Mpdiode1 pdiode_mid pgate vdd vdd pmos_lvt l=20n nfin=240
Mpdiode2 pgate pgate pdiode_mid vdd pmos_lvt l=20n nfin=240
Rbiasp pgate vbp {300*res_scale}
Cbiasp vbp vdd {500f*cap_scale} $ half of Cbiasn, since the diode is weaker; fine steps settle in 1.5 ns

* fixed load, band 0 near 9.6 GHz at tt
Cfix1 n1 vss {60f*cap_scale}
Cfix2 n2 vss {60f*cap_scale}
Cfix3 n3 vss {60f*cap_scale}
Cfix4 n4 vss {60f*cap_scale}
Cfix5 n5 vss {40f*cap_scale}

* band banks: 5.6 fF a unit on the band stages, 6.6 fF on n5, in proportion to
* each node's own load, so the fine cell's share holds from band 0 to band 63.
* switches carry 16 and 22 fins a unit for an r.c near 3 ps.
Cbank1_0 n1 bank1_0 {5.6f*cap_scale}
Mswitch1_0 bank1_0 band0 vss vss nmos_lvt l=20n nfin=16
Cbank1_1 n1 bank1_1 {11.2f*cap_scale}
Mswitch1_1 bank1_1 band1 vss vss nmos_lvt l=20n nfin=32
Cbank1_2 n1 bank1_2 {22.4f*cap_scale}
Mswitch1_2 bank1_2 band2 vss vss nmos_lvt l=20n nfin=64
Cbank1_3 n1 bank1_3 {44.8f*cap_scale}
Mswitch1_3 bank1_3 band3 vss vss nmos_lvt l=20n nfin=128
Cbank1_4 n1 bank1_4 {89.6f*cap_scale}
Mswitch1_4 bank1_4 band4 vss vss nmos_lvt l=20n nfin=256
Cbank1_5 n1 bank1_5 {179.2f*cap_scale}
Mswitch1_5 bank1_5 band5 vss vss nmos_lvt l=20n nfin=512
Cbank2_0 n2 bank2_0 {5.6f*cap_scale}
Mswitch2_0 bank2_0 band0 vss vss nmos_lvt l=20n nfin=16
Cbank2_1 n2 bank2_1 {11.2f*cap_scale}
Mswitch2_1 bank2_1 band1 vss vss nmos_lvt l=20n nfin=32
Cbank2_2 n2 bank2_2 {22.4f*cap_scale}
Mswitch2_2 bank2_2 band2 vss vss nmos_lvt l=20n nfin=64
Cbank2_3 n2 bank2_3 {44.8f*cap_scale}
Mswitch2_3 bank2_3 band3 vss vss nmos_lvt l=20n nfin=128
Cbank2_4 n2 bank2_4 {89.6f*cap_scale}
Mswitch2_4 bank2_4 band4 vss vss nmos_lvt l=20n nfin=256
Cbank2_5 n2 bank2_5 {179.2f*cap_scale}
Mswitch2_5 bank2_5 band5 vss vss nmos_lvt l=20n nfin=512
Cbank3_0 n3 bank3_0 {5.6f*cap_scale}
Mswitch3_0 bank3_0 band0 vss vss nmos_lvt l=20n nfin=16
Cbank3_1 n3 bank3_1 {11.2f*cap_scale}
Mswitch3_1 bank3_1 band1 vss vss nmos_lvt l=20n nfin=32
Cbank3_2 n3 bank3_2 {22.4f*cap_scale}
Mswitch3_2 bank3_2 band2 vss vss nmos_lvt l=20n nfin=64
Cbank3_3 n3 bank3_3 {44.8f*cap_scale}
Mswitch3_3 bank3_3 band3 vss vss nmos_lvt l=20n nfin=128
Cbank3_4 n3 bank3_4 {89.6f*cap_scale}
Mswitch3_4 bank3_4 band4 vss vss nmos_lvt l=20n nfin=256
Cbank3_5 n3 bank3_5 {179.2f*cap_scale}
Mswitch3_5 bank3_5 band5 vss vss nmos_lvt l=20n nfin=512
Cbank4_0 n4 bank4_0 {5.6f*cap_scale}
Mswitch4_0 bank4_0 band0 vss vss nmos_lvt l=20n nfin=16
Cbank4_1 n4 bank4_1 {11.2f*cap_scale}
Mswitch4_1 bank4_1 band1 vss vss nmos_lvt l=20n nfin=32
Cbank4_2 n4 bank4_2 {22.4f*cap_scale}
Mswitch4_2 bank4_2 band2 vss vss nmos_lvt l=20n nfin=64
Cbank4_3 n4 bank4_3 {44.8f*cap_scale}
Mswitch4_3 bank4_3 band3 vss vss nmos_lvt l=20n nfin=128
Cbank4_4 n4 bank4_4 {89.6f*cap_scale}
Mswitch4_4 bank4_4 band4 vss vss nmos_lvt l=20n nfin=256
Cbank4_5 n4 bank4_5 {179.2f*cap_scale}
Mswitch4_5 bank4_5 band5 vss vss nmos_lvt l=20n nfin=512
Cbank5_0 n5 bank5_0 {6.6f*cap_scale}
Mswitch5_0 bank5_0 band0 vss vss nmos_lvt l=20n nfin=22
Cbank5_1 n5 bank5_1 {13.2f*cap_scale}
Mswitch5_1 bank5_1 band1 vss vss nmos_lvt l=20n nfin=44
Cbank5_2 n5 bank5_2 {26.4f*cap_scale}
Mswitch5_2 bank5_2 band2 vss vss nmos_lvt l=20n nfin=88
Cbank5_3 n5 bank5_3 {52.8f*cap_scale}
Mswitch5_3 bank5_3 band3 vss vss nmos_lvt l=20n nfin=176
Cbank5_4 n5 bank5_4 {105.6f*cap_scale}
Mswitch5_4 bank5_4 band4 vss vss nmos_lvt l=20n nfin=352
Cbank5_5 n5 bank5_5 {211.2f*cap_scale}
Mswitch5_5 bank5_5 band5 vss vss nmos_lvt l=20n nfin=704

* output tap on n2, dummy taps on the other nodes
Mtap1p dummy1 n1 vdd vdd pmos_lvt l=20n nfin=8
Mtap1n dummy1 n1 vss vss nmos_lvt l=20n nfin=8
Mtap2p tap n2 vdd vdd pmos_lvt l=20n nfin=8 $ drives the divider, counter and buffer inputs
Mtap2n tap n2 vss vss nmos_lvt l=20n nfin=8
Mtap3p dummy3 n3 vdd vdd pmos_lvt l=20n nfin=8
Mtap3n dummy3 n3 vss vss nmos_lvt l=20n nfin=8
Mtap4p dummy4 n4 vdd vdd pmos_lvt l=20n nfin=8
Mtap4n dummy4 n4 vss vss nmos_lvt l=20n nfin=8
Mtap5p dummy5 n5 vdd vdd pmos_lvt l=20n nfin=8
Mtap5n dummy5 n5 vss vss nmos_lvt l=20n nfin=8

* wire load
Cwire_n1 n1 vss {0.15f*cap_scale*wire_scale}
Cwire_n2 n2 vss {0.15f*cap_scale*wire_scale}
Cwire_n3 n3 vss {0.15f*cap_scale*wire_scale}
Cwire_n4 n4 vss {0.15f*cap_scale*wire_scale}
Cwire_n5 n5 vss {0.15f*cap_scale*wire_scale}
Cwire_tap tap vss {0.15f*cap_scale*wire_scale}
Cwire_dummy1 dummy1 vss {0.15f*cap_scale*wire_scale}
Cwire_dummy3 dummy3 vss {0.15f*cap_scale*wire_scale}
Cwire_dummy4 dummy4 vss {0.15f*cap_scale*wire_scale}
Cwire_dummy5 dummy5 vss {0.15f*cap_scale*wire_scale}
Cwire_head head vss {0.15f*cap_scale*wire_scale}
Cwire_head_mid head_mid vss {0.15f*cap_scale*wire_scale}
Cwire_foot_mid foot_mid vss {0.15f*cap_scale*wire_scale}
Cwire_diode_mid diode_mid vss {0.15f*cap_scale*wire_scale}
Cwire_pbranch_mid pbranch_mid vss {0.15f*cap_scale*wire_scale}
Cwire_pdiode_mid pdiode_mid vss {0.15f*cap_scale*wire_scale}
Cwire_foot foot vss {0.15f*cap_scale*wire_scale}
Cwire_vbn vbn vss {0.15f*cap_scale*wire_scale}
Cwire_vbp vbp vss {0.15f*cap_scale*wire_scale}
Cwire_pgate pgate vss {0.15f*cap_scale*wire_scale}
Cwire_bank1_0 bank1_0 vss {0.15f*cap_scale*wire_scale}
Cwire_bank1_1 bank1_1 vss {0.15f*cap_scale*wire_scale}
Cwire_bank1_2 bank1_2 vss {0.15f*cap_scale*wire_scale}
Cwire_bank1_3 bank1_3 vss {0.15f*cap_scale*wire_scale}
Cwire_bank1_4 bank1_4 vss {0.15f*cap_scale*wire_scale}
Cwire_bank1_5 bank1_5 vss {0.15f*cap_scale*wire_scale}
Cwire_bank2_0 bank2_0 vss {0.15f*cap_scale*wire_scale}
Cwire_bank2_1 bank2_1 vss {0.15f*cap_scale*wire_scale}
Cwire_bank2_2 bank2_2 vss {0.15f*cap_scale*wire_scale}
Cwire_bank2_3 bank2_3 vss {0.15f*cap_scale*wire_scale}
Cwire_bank2_4 bank2_4 vss {0.15f*cap_scale*wire_scale}
Cwire_bank2_5 bank2_5 vss {0.15f*cap_scale*wire_scale}
Cwire_bank3_0 bank3_0 vss {0.15f*cap_scale*wire_scale}
Cwire_bank3_1 bank3_1 vss {0.15f*cap_scale*wire_scale}
Cwire_bank3_2 bank3_2 vss {0.15f*cap_scale*wire_scale}
Cwire_bank3_3 bank3_3 vss {0.15f*cap_scale*wire_scale}
Cwire_bank3_4 bank3_4 vss {0.15f*cap_scale*wire_scale}
Cwire_bank3_5 bank3_5 vss {0.15f*cap_scale*wire_scale}
Cwire_bank4_0 bank4_0 vss {0.15f*cap_scale*wire_scale}
Cwire_bank4_1 bank4_1 vss {0.15f*cap_scale*wire_scale}
Cwire_bank4_2 bank4_2 vss {0.15f*cap_scale*wire_scale}
Cwire_bank4_3 bank4_3 vss {0.15f*cap_scale*wire_scale}
Cwire_bank4_4 bank4_4 vss {0.15f*cap_scale*wire_scale}
Cwire_bank4_5 bank4_5 vss {0.15f*cap_scale*wire_scale}
Cwire_bank5_0 bank5_0 vss {0.15f*cap_scale*wire_scale}
Cwire_bank5_1 bank5_1 vss {0.15f*cap_scale*wire_scale}
Cwire_bank5_2 bank5_2 vss {0.15f*cap_scale*wire_scale}
Cwire_bank5_3 bank5_3 vss {0.15f*cap_scale*wire_scale}
Cwire_bank5_4 bank5_4 vss {0.15f*cap_scale*wire_scale}
Cwire_bank5_5 bank5_5 vss {0.15f*cap_scale*wire_scale}
.ends
