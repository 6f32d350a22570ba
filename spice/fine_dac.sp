.subckt fine_dac fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ unary7 unary6 unary5 unary4 unary3 unary2 unary1 unary0 i_unit i_out vdd vss

* unit sizing for the major carry: a unit is a stack of eight 20 nm gates at 100 fins, the gate
* area of 800 minimum devices, so sigma(vth) = 20 mV / sqrt(800) = 0.71 mV. At 1.8 uA a unit
* runs in weak inversion at gm/id = 33 /V (tt), giving 2.3% per unit. At 127 to 128 the 128 units
* of bit 7 replace the 127 of bits 0 to 6, so sigma(dnl) = 2.3% x sqrt(255) = 0.37 LSB.
* every unit stays on and is steered to i_out or to vss, so a carry leaves the mirror gates still.

* reference diode
* 450 units carry 0.8 mA at tt and 0.52 mA at slow, near the full scale, so the bias's sink takes
* up a 1 pC strike on the gate line within about 2 ns; the count keeps the full scale at 0.46 mA (tt)
Mref_1 ref_1 i_unit vdd vdd pmos_lvt l=20n nfin=45000
Mref_2 ref_2 i_unit ref_1 vdd pmos_lvt l=20n nfin=45000
Mref_3 ref_3 i_unit ref_2 vdd pmos_lvt l=20n nfin=45000
Mref_4 ref_4 i_unit ref_3 vdd pmos_lvt l=20n nfin=45000
Mref_5 ref_5 i_unit ref_4 vdd pmos_lvt l=20n nfin=45000
Mref_6 ref_6 i_unit ref_5 vdd pmos_lvt l=20n nfin=45000
Mref_7 ref_7 i_unit ref_6 vdd pmos_lvt l=20n nfin=45000
Mref_8 i_unit i_unit ref_7 vdd pmos_lvt l=20n nfin=45000

* bit 7
Munit7_1 unit7_1 i_unit vdd vdd pmos_lvt l=20n nfin=12800
Munit7_2 unit7_2 i_unit unit7_1 vdd pmos_lvt l=20n nfin=12800
Munit7_3 unit7_3 i_unit unit7_2 vdd pmos_lvt l=20n nfin=12800
Munit7_4 unit7_4 i_unit unit7_3 vdd pmos_lvt l=20n nfin=12800
Munit7_5 unit7_5 i_unit unit7_4 vdd pmos_lvt l=20n nfin=12800
Munit7_6 unit7_6 i_unit unit7_5 vdd pmos_lvt l=20n nfin=12800
Munit7_7 unit7_7 i_unit unit7_6 vdd pmos_lvt l=20n nfin=12800
Munit7_8 unit7 i_unit unit7_7 vdd pmos_lvt l=20n nfin=12800
Mout7 i_out fine7_b unit7 vdd pmos_lvt l=20n nfin=128 $ one fin a unit in every bit, so every unit steered to i_out sits at the same drain voltage
Mdump7 vss fine7 unit7 vdd pmos_lvt l=20n nfin=128
Minvp7 fine7_b fine7 vdd vdd pmos_lvt l=20n nfin=8 $ a fan-out near 16 into the 128-fin switch
Minvn7 fine7_b fine7 vss vss nmos_lvt l=20n nfin=8

* bit 6
Munit6_1 unit6_1 i_unit vdd vdd pmos_lvt l=20n nfin=6400
Munit6_2 unit6_2 i_unit unit6_1 vdd pmos_lvt l=20n nfin=6400
Munit6_3 unit6_3 i_unit unit6_2 vdd pmos_lvt l=20n nfin=6400
Munit6_4 unit6_4 i_unit unit6_3 vdd pmos_lvt l=20n nfin=6400
Munit6_5 unit6_5 i_unit unit6_4 vdd pmos_lvt l=20n nfin=6400
Munit6_6 unit6_6 i_unit unit6_5 vdd pmos_lvt l=20n nfin=6400
Munit6_7 unit6_7 i_unit unit6_6 vdd pmos_lvt l=20n nfin=6400
Munit6_8 unit6 i_unit unit6_7 vdd pmos_lvt l=20n nfin=6400
Mout6 i_out fine6_b unit6 vdd pmos_lvt l=20n nfin=64
Mdump6 vss fine6 unit6 vdd pmos_lvt l=20n nfin=64
Minvp6 fine6_b fine6 vdd vdd pmos_lvt l=20n nfin=4
Minvn6 fine6_b fine6 vss vss nmos_lvt l=20n nfin=4

* bit 5
Munit5_1 unit5_1 i_unit vdd vdd pmos_lvt l=20n nfin=3200
Munit5_2 unit5_2 i_unit unit5_1 vdd pmos_lvt l=20n nfin=3200
Munit5_3 unit5_3 i_unit unit5_2 vdd pmos_lvt l=20n nfin=3200
Munit5_4 unit5_4 i_unit unit5_3 vdd pmos_lvt l=20n nfin=3200
Munit5_5 unit5_5 i_unit unit5_4 vdd pmos_lvt l=20n nfin=3200
Munit5_6 unit5_6 i_unit unit5_5 vdd pmos_lvt l=20n nfin=3200
Munit5_7 unit5_7 i_unit unit5_6 vdd pmos_lvt l=20n nfin=3200
Munit5_8 unit5 i_unit unit5_7 vdd pmos_lvt l=20n nfin=3200
Mout5 i_out fine5_b unit5 vdd pmos_lvt l=20n nfin=32
Mdump5 vss fine5 unit5 vdd pmos_lvt l=20n nfin=32
Minvp5 fine5_b fine5 vdd vdd pmos_lvt l=20n nfin=2
Minvn5 fine5_b fine5 vss vss nmos_lvt l=20n nfin=2

* bit 4
Munit4_1 unit4_1 i_unit vdd vdd pmos_lvt l=20n nfin=1600
Munit4_2 unit4_2 i_unit unit4_1 vdd pmos_lvt l=20n nfin=1600
Munit4_3 unit4_3 i_unit unit4_2 vdd pmos_lvt l=20n nfin=1600
Munit4_4 unit4_4 i_unit unit4_3 vdd pmos_lvt l=20n nfin=1600
Munit4_5 unit4_5 i_unit unit4_4 vdd pmos_lvt l=20n nfin=1600
Munit4_6 unit4_6 i_unit unit4_5 vdd pmos_lvt l=20n nfin=1600
Munit4_7 unit4_7 i_unit unit4_6 vdd pmos_lvt l=20n nfin=1600
Munit4_8 unit4 i_unit unit4_7 vdd pmos_lvt l=20n nfin=1600
Mout4 i_out fine4_b unit4 vdd pmos_lvt l=20n nfin=16
Mdump4 vss fine4 unit4 vdd pmos_lvt l=20n nfin=16
Minvp4 fine4_b fine4 vdd vdd pmos_lvt l=20n nfin=2
Minvn4 fine4_b fine4 vss vss nmos_lvt l=20n nfin=2

* bit 3
Munit3_1 unit3_1 i_unit vdd vdd pmos_lvt l=20n nfin=800
Munit3_2 unit3_2 i_unit unit3_1 vdd pmos_lvt l=20n nfin=800
Munit3_3 unit3_3 i_unit unit3_2 vdd pmos_lvt l=20n nfin=800
Munit3_4 unit3_4 i_unit unit3_3 vdd pmos_lvt l=20n nfin=800
Munit3_5 unit3_5 i_unit unit3_4 vdd pmos_lvt l=20n nfin=800
Munit3_6 unit3_6 i_unit unit3_5 vdd pmos_lvt l=20n nfin=800
Munit3_7 unit3_7 i_unit unit3_6 vdd pmos_lvt l=20n nfin=800
Munit3_8 unit3 i_unit unit3_7 vdd pmos_lvt l=20n nfin=800
Mout3 i_out fine3_b unit3 vdd pmos_lvt l=20n nfin=8
Mdump3 vss fine3 unit3 vdd pmos_lvt l=20n nfin=8
Minvp3 fine3_b fine3 vdd vdd pmos_lvt l=20n nfin=2
Minvn3 fine3_b fine3 vss vss nmos_lvt l=20n nfin=2

* bit 2
Munit2_1 unit2_1 i_unit vdd vdd pmos_lvt l=20n nfin=400
Munit2_2 unit2_2 i_unit unit2_1 vdd pmos_lvt l=20n nfin=400
Munit2_3 unit2_3 i_unit unit2_2 vdd pmos_lvt l=20n nfin=400
Munit2_4 unit2_4 i_unit unit2_3 vdd pmos_lvt l=20n nfin=400
Munit2_5 unit2_5 i_unit unit2_4 vdd pmos_lvt l=20n nfin=400
Munit2_6 unit2_6 i_unit unit2_5 vdd pmos_lvt l=20n nfin=400
Munit2_7 unit2_7 i_unit unit2_6 vdd pmos_lvt l=20n nfin=400
Munit2_8 unit2 i_unit unit2_7 vdd pmos_lvt l=20n nfin=400
Mout2 i_out fine2_b unit2 vdd pmos_lvt l=20n nfin=4
Mdump2 vss fine2 unit2 vdd pmos_lvt l=20n nfin=4
Minvp2 fine2_b fine2 vdd vdd pmos_lvt l=20n nfin=2
Minvn2 fine2_b fine2 vss vss nmos_lvt l=20n nfin=2

* bit 1
Munit1_1 unit1_1 i_unit vdd vdd pmos_lvt l=20n nfin=200
Munit1_2 unit1_2 i_unit unit1_1 vdd pmos_lvt l=20n nfin=200
Munit1_3 unit1_3 i_unit unit1_2 vdd pmos_lvt l=20n nfin=200
Munit1_4 unit1_4 i_unit unit1_3 vdd pmos_lvt l=20n nfin=200
Munit1_5 unit1_5 i_unit unit1_4 vdd pmos_lvt l=20n nfin=200
Munit1_6 unit1_6 i_unit unit1_5 vdd pmos_lvt l=20n nfin=200
Munit1_7 unit1_7 i_unit unit1_6 vdd pmos_lvt l=20n nfin=200
Munit1_8 unit1 i_unit unit1_7 vdd pmos_lvt l=20n nfin=200
Mout1 i_out fine1_b unit1 vdd pmos_lvt l=20n nfin=2
Mdump1 vss fine1 unit1 vdd pmos_lvt l=20n nfin=2
Minvp1 fine1_b fine1 vdd vdd pmos_lvt l=20n nfin=2
Minvn1 fine1_b fine1 vss vss nmos_lvt l=20n nfin=2

* bit 0
Munit0_1 unit0_1 i_unit vdd vdd pmos_lvt l=20n nfin=100
Munit0_2 unit0_2 i_unit unit0_1 vdd pmos_lvt l=20n nfin=100
Munit0_3 unit0_3 i_unit unit0_2 vdd pmos_lvt l=20n nfin=100
Munit0_4 unit0_4 i_unit unit0_3 vdd pmos_lvt l=20n nfin=100
Munit0_5 unit0_5 i_unit unit0_4 vdd pmos_lvt l=20n nfin=100
Munit0_6 unit0_6 i_unit unit0_5 vdd pmos_lvt l=20n nfin=100
Munit0_7 unit0_7 i_unit unit0_6 vdd pmos_lvt l=20n nfin=100
Munit0_8 unit0 i_unit unit0_7 vdd pmos_lvt l=20n nfin=100
Mout0 i_out fine0_b unit0 vdd pmos_lvt l=20n nfin=1
Mdump0 vss fine0 unit0 vdd pmos_lvt l=20n nfin=1
Minvp0 fine0_b fine0 vdd vdd pmos_lvt l=20n nfin=2
Minvn0 fine0_b fine0 vss vss nmos_lvt l=20n nfin=2

* unary cells
* eight cells, thermometer coded, carry the loop's proportional term and dither, so that
* the binary code holds still in lock
Mcell0_1 cell0_1 i_unit vdd vdd pmos_lvt l=20n nfin=100 $ bit 0's unit, so a cell steps one LSB
Mcell0_2 cell0_2 i_unit cell0_1 vdd pmos_lvt l=20n nfin=100
Mcell0_3 cell0_3 i_unit cell0_2 vdd pmos_lvt l=20n nfin=100
Mcell0_4 cell0_4 i_unit cell0_3 vdd pmos_lvt l=20n nfin=100
Mcell0_5 cell0_5 i_unit cell0_4 vdd pmos_lvt l=20n nfin=100
Mcell0_6 cell0_6 i_unit cell0_5 vdd pmos_lvt l=20n nfin=100
Mcell0_7 cell0_7 i_unit cell0_6 vdd pmos_lvt l=20n nfin=100
Mcell0_8 cell0 i_unit cell0_7 vdd pmos_lvt l=20n nfin=100
Mcellout0 i_out unary0_b cell0 vdd pmos_lvt l=20n nfin=1 $ one fin a unit, so the cell sits at the binary units' drain voltage
Mcelldump0 vss unary0 cell0 vdd pmos_lvt l=20n nfin=1
Mcellinvp0 unary0_b unary0 vdd vdd pmos_lvt l=20n nfin=2 $ bit 0's inverter, the same edge into the same switch
Mcellinvn0 unary0_b unary0 vss vss nmos_lvt l=20n nfin=2

Mcell1_1 cell1_1 i_unit vdd vdd pmos_lvt l=20n nfin=100
Mcell1_2 cell1_2 i_unit cell1_1 vdd pmos_lvt l=20n nfin=100
Mcell1_3 cell1_3 i_unit cell1_2 vdd pmos_lvt l=20n nfin=100
Mcell1_4 cell1_4 i_unit cell1_3 vdd pmos_lvt l=20n nfin=100
Mcell1_5 cell1_5 i_unit cell1_4 vdd pmos_lvt l=20n nfin=100
Mcell1_6 cell1_6 i_unit cell1_5 vdd pmos_lvt l=20n nfin=100
Mcell1_7 cell1_7 i_unit cell1_6 vdd pmos_lvt l=20n nfin=100
Mcell1_8 cell1 i_unit cell1_7 vdd pmos_lvt l=20n nfin=100
Mcellout1 i_out unary1_b cell1 vdd pmos_lvt l=20n nfin=1
Mcelldump1 vss unary1 cell1 vdd pmos_lvt l=20n nfin=1
Mcellinvp1 unary1_b unary1 vdd vdd pmos_lvt l=20n nfin=2
Mcellinvn1 unary1_b unary1 vss vss nmos_lvt l=20n nfin=2

Mcell2_1 cell2_1 i_unit vdd vdd pmos_lvt l=20n nfin=100
Mcell2_2 cell2_2 i_unit cell2_1 vdd pmos_lvt l=20n nfin=100
Mcell2_3 cell2_3 i_unit cell2_2 vdd pmos_lvt l=20n nfin=100
Mcell2_4 cell2_4 i_unit cell2_3 vdd pmos_lvt l=20n nfin=100
Mcell2_5 cell2_5 i_unit cell2_4 vdd pmos_lvt l=20n nfin=100
Mcell2_6 cell2_6 i_unit cell2_5 vdd pmos_lvt l=20n nfin=100
Mcell2_7 cell2_7 i_unit cell2_6 vdd pmos_lvt l=20n nfin=100
Mcell2_8 cell2 i_unit cell2_7 vdd pmos_lvt l=20n nfin=100
Mcellout2 i_out unary2_b cell2 vdd pmos_lvt l=20n nfin=1
Mcelldump2 vss unary2 cell2 vdd pmos_lvt l=20n nfin=1
Mcellinvp2 unary2_b unary2 vdd vdd pmos_lvt l=20n nfin=2
Mcellinvn2 unary2_b unary2 vss vss nmos_lvt l=20n nfin=2

Mcell3_1 cell3_1 i_unit vdd vdd pmos_lvt l=20n nfin=100
Mcell3_2 cell3_2 i_unit cell3_1 vdd pmos_lvt l=20n nfin=100
Mcell3_3 cell3_3 i_unit cell3_2 vdd pmos_lvt l=20n nfin=100
Mcell3_4 cell3_4 i_unit cell3_3 vdd pmos_lvt l=20n nfin=100
Mcell3_5 cell3_5 i_unit cell3_4 vdd pmos_lvt l=20n nfin=100
Mcell3_6 cell3_6 i_unit cell3_5 vdd pmos_lvt l=20n nfin=100
Mcell3_7 cell3_7 i_unit cell3_6 vdd pmos_lvt l=20n nfin=100
Mcell3_8 cell3 i_unit cell3_7 vdd pmos_lvt l=20n nfin=100
Mcellout3 i_out unary3_b cell3 vdd pmos_lvt l=20n nfin=1
Mcelldump3 vss unary3 cell3 vdd pmos_lvt l=20n nfin=1
Mcellinvp3 unary3_b unary3 vdd vdd pmos_lvt l=20n nfin=2
Mcellinvn3 unary3_b unary3 vss vss nmos_lvt l=20n nfin=2

Mcell4_1 cell4_1 i_unit vdd vdd pmos_lvt l=20n nfin=100
Mcell4_2 cell4_2 i_unit cell4_1 vdd pmos_lvt l=20n nfin=100
Mcell4_3 cell4_3 i_unit cell4_2 vdd pmos_lvt l=20n nfin=100
Mcell4_4 cell4_4 i_unit cell4_3 vdd pmos_lvt l=20n nfin=100
Mcell4_5 cell4_5 i_unit cell4_4 vdd pmos_lvt l=20n nfin=100
Mcell4_6 cell4_6 i_unit cell4_5 vdd pmos_lvt l=20n nfin=100
Mcell4_7 cell4_7 i_unit cell4_6 vdd pmos_lvt l=20n nfin=100
Mcell4_8 cell4 i_unit cell4_7 vdd pmos_lvt l=20n nfin=100
Mcellout4 i_out unary4_b cell4 vdd pmos_lvt l=20n nfin=1
Mcelldump4 vss unary4 cell4 vdd pmos_lvt l=20n nfin=1
Mcellinvp4 unary4_b unary4 vdd vdd pmos_lvt l=20n nfin=2
Mcellinvn4 unary4_b unary4 vss vss nmos_lvt l=20n nfin=2

Mcell5_1 cell5_1 i_unit vdd vdd pmos_lvt l=20n nfin=100
Mcell5_2 cell5_2 i_unit cell5_1 vdd pmos_lvt l=20n nfin=100
Mcell5_3 cell5_3 i_unit cell5_2 vdd pmos_lvt l=20n nfin=100
Mcell5_4 cell5_4 i_unit cell5_3 vdd pmos_lvt l=20n nfin=100
Mcell5_5 cell5_5 i_unit cell5_4 vdd pmos_lvt l=20n nfin=100
Mcell5_6 cell5_6 i_unit cell5_5 vdd pmos_lvt l=20n nfin=100
Mcell5_7 cell5_7 i_unit cell5_6 vdd pmos_lvt l=20n nfin=100
Mcell5_8 cell5 i_unit cell5_7 vdd pmos_lvt l=20n nfin=100
Mcellout5 i_out unary5_b cell5 vdd pmos_lvt l=20n nfin=1
Mcelldump5 vss unary5 cell5 vdd pmos_lvt l=20n nfin=1
Mcellinvp5 unary5_b unary5 vdd vdd pmos_lvt l=20n nfin=2
Mcellinvn5 unary5_b unary5 vss vss nmos_lvt l=20n nfin=2

Mcell6_1 cell6_1 i_unit vdd vdd pmos_lvt l=20n nfin=100
Mcell6_2 cell6_2 i_unit cell6_1 vdd pmos_lvt l=20n nfin=100
Mcell6_3 cell6_3 i_unit cell6_2 vdd pmos_lvt l=20n nfin=100
Mcell6_4 cell6_4 i_unit cell6_3 vdd pmos_lvt l=20n nfin=100
Mcell6_5 cell6_5 i_unit cell6_4 vdd pmos_lvt l=20n nfin=100
Mcell6_6 cell6_6 i_unit cell6_5 vdd pmos_lvt l=20n nfin=100
Mcell6_7 cell6_7 i_unit cell6_6 vdd pmos_lvt l=20n nfin=100
Mcell6_8 cell6 i_unit cell6_7 vdd pmos_lvt l=20n nfin=100
Mcellout6 i_out unary6_b cell6 vdd pmos_lvt l=20n nfin=1
Mcelldump6 vss unary6 cell6 vdd pmos_lvt l=20n nfin=1
Mcellinvp6 unary6_b unary6 vdd vdd pmos_lvt l=20n nfin=2
Mcellinvn6 unary6_b unary6 vss vss nmos_lvt l=20n nfin=2

Mcell7_1 cell7_1 i_unit vdd vdd pmos_lvt l=20n nfin=100
Mcell7_2 cell7_2 i_unit cell7_1 vdd pmos_lvt l=20n nfin=100
Mcell7_3 cell7_3 i_unit cell7_2 vdd pmos_lvt l=20n nfin=100
Mcell7_4 cell7_4 i_unit cell7_3 vdd pmos_lvt l=20n nfin=100
Mcell7_5 cell7_5 i_unit cell7_4 vdd pmos_lvt l=20n nfin=100
Mcell7_6 cell7_6 i_unit cell7_5 vdd pmos_lvt l=20n nfin=100
Mcell7_7 cell7_7 i_unit cell7_6 vdd pmos_lvt l=20n nfin=100
Mcell7_8 cell7 i_unit cell7_7 vdd pmos_lvt l=20n nfin=100
Mcellout7 i_out unary7_b cell7 vdd pmos_lvt l=20n nfin=1
Mcelldump7 vss unary7 cell7 vdd pmos_lvt l=20n nfin=1
Mcellinvp7 unary7_b unary7 vdd vdd pmos_lvt l=20n nfin=2
Mcellinvn7 unary7_b unary7 vss vss nmos_lvt l=20n nfin=2
* wire load
Cwire_ref_1 ref_1 vss {0.15f*cap_scale*wire_scale}
Cwire_ref_2 ref_2 vss {0.15f*cap_scale*wire_scale}
Cwire_ref_3 ref_3 vss {0.15f*cap_scale*wire_scale}
Cwire_ref_4 ref_4 vss {0.15f*cap_scale*wire_scale}
Cwire_ref_5 ref_5 vss {0.15f*cap_scale*wire_scale}
Cwire_ref_6 ref_6 vss {0.15f*cap_scale*wire_scale}
Cwire_ref_7 ref_7 vss {0.15f*cap_scale*wire_scale}
Cwire_unit7_1 unit7_1 vss {0.15f*cap_scale*wire_scale}
Cwire_unit7_2 unit7_2 vss {0.15f*cap_scale*wire_scale}
Cwire_unit7_3 unit7_3 vss {0.15f*cap_scale*wire_scale}
Cwire_unit7_4 unit7_4 vss {0.15f*cap_scale*wire_scale}
Cwire_unit7_5 unit7_5 vss {0.15f*cap_scale*wire_scale}
Cwire_unit7_6 unit7_6 vss {0.15f*cap_scale*wire_scale}
Cwire_unit7_7 unit7_7 vss {0.15f*cap_scale*wire_scale}
Cwire_unit7 unit7 vss {0.15f*cap_scale*wire_scale}
Cwire_fine7_b fine7_b vss {0.15f*cap_scale*wire_scale}
Cwire_unit6_1 unit6_1 vss {0.15f*cap_scale*wire_scale}
Cwire_unit6_2 unit6_2 vss {0.15f*cap_scale*wire_scale}
Cwire_unit6_3 unit6_3 vss {0.15f*cap_scale*wire_scale}
Cwire_unit6_4 unit6_4 vss {0.15f*cap_scale*wire_scale}
Cwire_unit6_5 unit6_5 vss {0.15f*cap_scale*wire_scale}
Cwire_unit6_6 unit6_6 vss {0.15f*cap_scale*wire_scale}
Cwire_unit6_7 unit6_7 vss {0.15f*cap_scale*wire_scale}
Cwire_unit6 unit6 vss {0.15f*cap_scale*wire_scale}
Cwire_fine6_b fine6_b vss {0.15f*cap_scale*wire_scale}
Cwire_unit5_1 unit5_1 vss {0.15f*cap_scale*wire_scale}
Cwire_unit5_2 unit5_2 vss {0.15f*cap_scale*wire_scale}
Cwire_unit5_3 unit5_3 vss {0.15f*cap_scale*wire_scale}
Cwire_unit5_4 unit5_4 vss {0.15f*cap_scale*wire_scale}
Cwire_unit5_5 unit5_5 vss {0.15f*cap_scale*wire_scale}
Cwire_unit5_6 unit5_6 vss {0.15f*cap_scale*wire_scale}
Cwire_unit5_7 unit5_7 vss {0.15f*cap_scale*wire_scale}
Cwire_unit5 unit5 vss {0.15f*cap_scale*wire_scale}
Cwire_fine5_b fine5_b vss {0.15f*cap_scale*wire_scale}
Cwire_unit4_1 unit4_1 vss {0.15f*cap_scale*wire_scale}
Cwire_unit4_2 unit4_2 vss {0.15f*cap_scale*wire_scale}
Cwire_unit4_3 unit4_3 vss {0.15f*cap_scale*wire_scale}
Cwire_unit4_4 unit4_4 vss {0.15f*cap_scale*wire_scale}
Cwire_unit4_5 unit4_5 vss {0.15f*cap_scale*wire_scale}
Cwire_unit4_6 unit4_6 vss {0.15f*cap_scale*wire_scale}
Cwire_unit4_7 unit4_7 vss {0.15f*cap_scale*wire_scale}
Cwire_unit4 unit4 vss {0.15f*cap_scale*wire_scale}
Cwire_fine4_b fine4_b vss {0.15f*cap_scale*wire_scale}
Cwire_unit3_1 unit3_1 vss {0.15f*cap_scale*wire_scale}
Cwire_unit3_2 unit3_2 vss {0.15f*cap_scale*wire_scale}
Cwire_unit3_3 unit3_3 vss {0.15f*cap_scale*wire_scale}
Cwire_unit3_4 unit3_4 vss {0.15f*cap_scale*wire_scale}
Cwire_unit3_5 unit3_5 vss {0.15f*cap_scale*wire_scale}
Cwire_unit3_6 unit3_6 vss {0.15f*cap_scale*wire_scale}
Cwire_unit3_7 unit3_7 vss {0.15f*cap_scale*wire_scale}
Cwire_unit3 unit3 vss {0.15f*cap_scale*wire_scale}
Cwire_fine3_b fine3_b vss {0.15f*cap_scale*wire_scale}
Cwire_unit2_1 unit2_1 vss {0.15f*cap_scale*wire_scale}
Cwire_unit2_2 unit2_2 vss {0.15f*cap_scale*wire_scale}
Cwire_unit2_3 unit2_3 vss {0.15f*cap_scale*wire_scale}
Cwire_unit2_4 unit2_4 vss {0.15f*cap_scale*wire_scale}
Cwire_unit2_5 unit2_5 vss {0.15f*cap_scale*wire_scale}
Cwire_unit2_6 unit2_6 vss {0.15f*cap_scale*wire_scale}
Cwire_unit2_7 unit2_7 vss {0.15f*cap_scale*wire_scale}
Cwire_unit2 unit2 vss {0.15f*cap_scale*wire_scale}
Cwire_fine2_b fine2_b vss {0.15f*cap_scale*wire_scale}
Cwire_unit1_1 unit1_1 vss {0.15f*cap_scale*wire_scale}
Cwire_unit1_2 unit1_2 vss {0.15f*cap_scale*wire_scale}
Cwire_unit1_3 unit1_3 vss {0.15f*cap_scale*wire_scale}
Cwire_unit1_4 unit1_4 vss {0.15f*cap_scale*wire_scale}
Cwire_unit1_5 unit1_5 vss {0.15f*cap_scale*wire_scale}
Cwire_unit1_6 unit1_6 vss {0.15f*cap_scale*wire_scale}
Cwire_unit1_7 unit1_7 vss {0.15f*cap_scale*wire_scale}
Cwire_unit1 unit1 vss {0.15f*cap_scale*wire_scale}
Cwire_fine1_b fine1_b vss {0.15f*cap_scale*wire_scale}
Cwire_unit0_1 unit0_1 vss {0.15f*cap_scale*wire_scale}
Cwire_unit0_2 unit0_2 vss {0.15f*cap_scale*wire_scale}
Cwire_unit0_3 unit0_3 vss {0.15f*cap_scale*wire_scale}
Cwire_unit0_4 unit0_4 vss {0.15f*cap_scale*wire_scale}
Cwire_unit0_5 unit0_5 vss {0.15f*cap_scale*wire_scale}
Cwire_unit0_6 unit0_6 vss {0.15f*cap_scale*wire_scale}
Cwire_unit0_7 unit0_7 vss {0.15f*cap_scale*wire_scale}
Cwire_unit0 unit0 vss {0.15f*cap_scale*wire_scale}
Cwire_fine0_b fine0_b vss {0.15f*cap_scale*wire_scale}
Cwire_cell0_1 cell0_1 vss {0.15f*cap_scale*wire_scale}
Cwire_cell0_2 cell0_2 vss {0.15f*cap_scale*wire_scale}
Cwire_cell0_3 cell0_3 vss {0.15f*cap_scale*wire_scale}
Cwire_cell0_4 cell0_4 vss {0.15f*cap_scale*wire_scale}
Cwire_cell0_5 cell0_5 vss {0.15f*cap_scale*wire_scale}
Cwire_cell0_6 cell0_6 vss {0.15f*cap_scale*wire_scale}
Cwire_cell0_7 cell0_7 vss {0.15f*cap_scale*wire_scale}
Cwire_cell0 cell0 vss {0.15f*cap_scale*wire_scale}
Cwire_unary0_b unary0_b vss {0.15f*cap_scale*wire_scale}
Cwire_cell1_1 cell1_1 vss {0.15f*cap_scale*wire_scale}
Cwire_cell1_2 cell1_2 vss {0.15f*cap_scale*wire_scale}
Cwire_cell1_3 cell1_3 vss {0.15f*cap_scale*wire_scale}
Cwire_cell1_4 cell1_4 vss {0.15f*cap_scale*wire_scale}
Cwire_cell1_5 cell1_5 vss {0.15f*cap_scale*wire_scale}
Cwire_cell1_6 cell1_6 vss {0.15f*cap_scale*wire_scale}
Cwire_cell1_7 cell1_7 vss {0.15f*cap_scale*wire_scale}
Cwire_cell1 cell1 vss {0.15f*cap_scale*wire_scale}
Cwire_unary1_b unary1_b vss {0.15f*cap_scale*wire_scale}
Cwire_cell2_1 cell2_1 vss {0.15f*cap_scale*wire_scale}
Cwire_cell2_2 cell2_2 vss {0.15f*cap_scale*wire_scale}
Cwire_cell2_3 cell2_3 vss {0.15f*cap_scale*wire_scale}
Cwire_cell2_4 cell2_4 vss {0.15f*cap_scale*wire_scale}
Cwire_cell2_5 cell2_5 vss {0.15f*cap_scale*wire_scale}
Cwire_cell2_6 cell2_6 vss {0.15f*cap_scale*wire_scale}
Cwire_cell2_7 cell2_7 vss {0.15f*cap_scale*wire_scale}
Cwire_cell2 cell2 vss {0.15f*cap_scale*wire_scale}
Cwire_unary2_b unary2_b vss {0.15f*cap_scale*wire_scale}
Cwire_cell3_1 cell3_1 vss {0.15f*cap_scale*wire_scale}
Cwire_cell3_2 cell3_2 vss {0.15f*cap_scale*wire_scale}
Cwire_cell3_3 cell3_3 vss {0.15f*cap_scale*wire_scale}
Cwire_cell3_4 cell3_4 vss {0.15f*cap_scale*wire_scale}
Cwire_cell3_5 cell3_5 vss {0.15f*cap_scale*wire_scale}
Cwire_cell3_6 cell3_6 vss {0.15f*cap_scale*wire_scale}
Cwire_cell3_7 cell3_7 vss {0.15f*cap_scale*wire_scale}
Cwire_cell3 cell3 vss {0.15f*cap_scale*wire_scale}
Cwire_unary3_b unary3_b vss {0.15f*cap_scale*wire_scale}
Cwire_cell4_1 cell4_1 vss {0.15f*cap_scale*wire_scale}
Cwire_cell4_2 cell4_2 vss {0.15f*cap_scale*wire_scale}
Cwire_cell4_3 cell4_3 vss {0.15f*cap_scale*wire_scale}
Cwire_cell4_4 cell4_4 vss {0.15f*cap_scale*wire_scale}
Cwire_cell4_5 cell4_5 vss {0.15f*cap_scale*wire_scale}
Cwire_cell4_6 cell4_6 vss {0.15f*cap_scale*wire_scale}
Cwire_cell4_7 cell4_7 vss {0.15f*cap_scale*wire_scale}
Cwire_cell4 cell4 vss {0.15f*cap_scale*wire_scale}
Cwire_unary4_b unary4_b vss {0.15f*cap_scale*wire_scale}
Cwire_cell5_1 cell5_1 vss {0.15f*cap_scale*wire_scale}
Cwire_cell5_2 cell5_2 vss {0.15f*cap_scale*wire_scale}
Cwire_cell5_3 cell5_3 vss {0.15f*cap_scale*wire_scale}
Cwire_cell5_4 cell5_4 vss {0.15f*cap_scale*wire_scale}
Cwire_cell5_5 cell5_5 vss {0.15f*cap_scale*wire_scale}
Cwire_cell5_6 cell5_6 vss {0.15f*cap_scale*wire_scale}
Cwire_cell5_7 cell5_7 vss {0.15f*cap_scale*wire_scale}
Cwire_cell5 cell5 vss {0.15f*cap_scale*wire_scale}
Cwire_unary5_b unary5_b vss {0.15f*cap_scale*wire_scale}
Cwire_cell6_1 cell6_1 vss {0.15f*cap_scale*wire_scale}
Cwire_cell6_2 cell6_2 vss {0.15f*cap_scale*wire_scale}
Cwire_cell6_3 cell6_3 vss {0.15f*cap_scale*wire_scale}
Cwire_cell6_4 cell6_4 vss {0.15f*cap_scale*wire_scale}
Cwire_cell6_5 cell6_5 vss {0.15f*cap_scale*wire_scale}
Cwire_cell6_6 cell6_6 vss {0.15f*cap_scale*wire_scale}
Cwire_cell6_7 cell6_7 vss {0.15f*cap_scale*wire_scale}
Cwire_cell6 cell6 vss {0.15f*cap_scale*wire_scale}
Cwire_unary6_b unary6_b vss {0.15f*cap_scale*wire_scale}
Cwire_cell7_1 cell7_1 vss {0.15f*cap_scale*wire_scale}
Cwire_cell7_2 cell7_2 vss {0.15f*cap_scale*wire_scale}
Cwire_cell7_3 cell7_3 vss {0.15f*cap_scale*wire_scale}
Cwire_cell7_4 cell7_4 vss {0.15f*cap_scale*wire_scale}
Cwire_cell7_5 cell7_5 vss {0.15f*cap_scale*wire_scale}
Cwire_cell7_6 cell7_6 vss {0.15f*cap_scale*wire_scale}
Cwire_cell7_7 cell7_7 vss {0.15f*cap_scale*wire_scale}
Cwire_cell7 cell7 vss {0.15f*cap_scale*wire_scale}
Cwire_unary7_b unary7_b vss {0.15f*cap_scale*wire_scale}
Cwire_i_out i_out vss {0.15f*cap_scale*wire_scale}
.ends
