.subckt fine_dac fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 i_unit i_out vdd vss

* unit sizing for the major carry: a unit is 3 fins at 480n, the gate area of 72 minimum
* devices, so sigma(vth) = 20 mV / sqrt(72) = 2.4 mV. At 1.9 uA a unit runs at gm/id = 9.4 /V
* (tt), giving 2.2% per unit. At 127 to 128 the 128 units of bit 7 replace the 127 of bits
* 0 to 6, so sigma(dnl) = 2.2% x sqrt(255) = 0.35 LSB.
* every unit stays on and is steered to i_out or to vss, so a carry leaves the mirror gates still.

* with one switch fin a unit the switch drop is small and the units run 3.6% higher (tt), so
* the reference carries 124 fins instead of 120 to keep the full scale
Mref i_unit i_unit vdd vdd pmos_lvt l=480n nfin=124 $ about 41 units, so the bias slews the gate line in a few ns at start-up

* bit 7
Munit7 unit7 i_unit vdd vdd pmos_lvt l=480n nfin=384
Mout7 i_out fine7_b unit7 vdd pmos_lvt l=20n nfin=128 $ one fin a unit in every bit, so every unit steered to i_out sits at the same drain voltage
Mdump7 vss fine7 unit7 vdd pmos_lvt l=20n nfin=128
Minvp7 fine7_b fine7 vdd vdd pmos_lvt l=20n nfin=8 $ a fan-out near 16 into the 128-fin switch
Minvn7 fine7_b fine7 vss vss nmos_lvt l=20n nfin=8

* bit 6
Munit6 unit6 i_unit vdd vdd pmos_lvt l=480n nfin=192
Mout6 i_out fine6_b unit6 vdd pmos_lvt l=20n nfin=64
Mdump6 vss fine6 unit6 vdd pmos_lvt l=20n nfin=64
Minvp6 fine6_b fine6 vdd vdd pmos_lvt l=20n nfin=4
Minvn6 fine6_b fine6 vss vss nmos_lvt l=20n nfin=4

* bit 5
Munit5 unit5 i_unit vdd vdd pmos_lvt l=480n nfin=96
Mout5 i_out fine5_b unit5 vdd pmos_lvt l=20n nfin=32
Mdump5 vss fine5 unit5 vdd pmos_lvt l=20n nfin=32
Minvp5 fine5_b fine5 vdd vdd pmos_lvt l=20n nfin=2
Minvn5 fine5_b fine5 vss vss nmos_lvt l=20n nfin=2

* bit 4
Munit4 unit4 i_unit vdd vdd pmos_lvt l=480n nfin=48
Mout4 i_out fine4_b unit4 vdd pmos_lvt l=20n nfin=16
Mdump4 vss fine4 unit4 vdd pmos_lvt l=20n nfin=16
Minvp4 fine4_b fine4 vdd vdd pmos_lvt l=20n nfin=2
Minvn4 fine4_b fine4 vss vss nmos_lvt l=20n nfin=2

* bit 3
Munit3 unit3 i_unit vdd vdd pmos_lvt l=480n nfin=24
Mout3 i_out fine3_b unit3 vdd pmos_lvt l=20n nfin=8
Mdump3 vss fine3 unit3 vdd pmos_lvt l=20n nfin=8
Minvp3 fine3_b fine3 vdd vdd pmos_lvt l=20n nfin=2
Minvn3 fine3_b fine3 vss vss nmos_lvt l=20n nfin=2

* bit 2
Munit2 unit2 i_unit vdd vdd pmos_lvt l=480n nfin=12
Mout2 i_out fine2_b unit2 vdd pmos_lvt l=20n nfin=4
Mdump2 vss fine2 unit2 vdd pmos_lvt l=20n nfin=4
Minvp2 fine2_b fine2 vdd vdd pmos_lvt l=20n nfin=2
Minvn2 fine2_b fine2 vss vss nmos_lvt l=20n nfin=2

* bit 1
Munit1 unit1 i_unit vdd vdd pmos_lvt l=480n nfin=6
Mout1 i_out fine1_b unit1 vdd pmos_lvt l=20n nfin=2
Mdump1 vss fine1 unit1 vdd pmos_lvt l=20n nfin=2
Minvp1 fine1_b fine1 vdd vdd pmos_lvt l=20n nfin=2
Minvn1 fine1_b fine1 vss vss nmos_lvt l=20n nfin=2

* bit 0
Munit0 unit0 i_unit vdd vdd pmos_lvt l=480n nfin=3
Mout0 i_out fine0_b unit0 vdd pmos_lvt l=20n nfin=1
Mdump0 vss fine0 unit0 vdd pmos_lvt l=20n nfin=1
Minvp0 fine0_b fine0 vdd vdd pmos_lvt l=20n nfin=2
Minvn0 fine0_b fine0 vss vss nmos_lvt l=20n nfin=2

* wire load
Cwire_unit7 unit7 vss {0.15f*cap_scale*wire_scale}
Cwire_fine7_b fine7_b vss {0.15f*cap_scale*wire_scale}
Cwire_unit6 unit6 vss {0.15f*cap_scale*wire_scale}
Cwire_fine6_b fine6_b vss {0.15f*cap_scale*wire_scale}
Cwire_unit5 unit5 vss {0.15f*cap_scale*wire_scale}
Cwire_fine5_b fine5_b vss {0.15f*cap_scale*wire_scale}
Cwire_unit4 unit4 vss {0.15f*cap_scale*wire_scale}
Cwire_fine4_b fine4_b vss {0.15f*cap_scale*wire_scale}
Cwire_unit3 unit3 vss {0.15f*cap_scale*wire_scale}
Cwire_fine3_b fine3_b vss {0.15f*cap_scale*wire_scale}
Cwire_unit2 unit2 vss {0.15f*cap_scale*wire_scale}
Cwire_fine2_b fine2_b vss {0.15f*cap_scale*wire_scale}
Cwire_unit1 unit1 vss {0.15f*cap_scale*wire_scale}
Cwire_fine1_b fine1_b vss {0.15f*cap_scale*wire_scale}
Cwire_unit0 unit0 vss {0.15f*cap_scale*wire_scale}
Cwire_fine0_b fine0_b vss {0.15f*cap_scale*wire_scale}
Cwire_i_out i_out vss {0.15f*cap_scale*wire_scale}
.ends
