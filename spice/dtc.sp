.subckt dtc in code7 code6 code5 code4 code3 code2 code1 code0 i_dtc out vdd vss

* reference phases, phase high while ref is low
Mphasep phase in vdd vdd pmos_lvt l=20n nfin=4
Mphasen phase in vss vss nmos_lvt l=20n nfin=4
Mphasebp phase_b phase vdd vdd pmos_lvt l=20n nfin=2
Mphasebn phase_b phase vss vss nmos_lvt l=20n nfin=2

* switched capacitor
* Cshare charges to vdd while ref is high and is shared into sense while it is low, when the sink
* drains sense, so the sink carries 2 Cshare (vdd - trip) f_ref while it is on
Mcharge share phase vdd vdd pmos_lvt l=20n nfin=24 $ 0.1 ns with Cshare
Mdump share phase sense vss nmos_slvt l=20n nfin=32 $ slvt, since its source sits near mid-supply
Cshare share vdd {600f*cap_scale} $ the bank's type, so the lsb is a capacitor ratio
Csensel sense vss {30f*cap_scale} $ a tenth of the shared charge stays on sense from cycle to cycle
Csenseh sense vdd {25f*cap_scale} $ split so that sense comes up near the trip point with the supply

* integrator
* a replica of rest1 drives amp only while ref is high, when sense holds, so the loop settles
* sense at the trip point at the end of each share
Mampp ampout sense vdd vdd pmos_lvt l=20n nfin=2
Mampn ampout sense vss vss nmos_lvt l=20n nfin=2
Mholdn ampout phase_b amp vss nmos_lvt l=20n nfin=2
Mholdp ampout phase amp vdd pmos_lvt l=20n nfin=2
Cinth amp vdd {0.7p*cap_scale} $ split so that amp comes up at 0.45 vdd, near its settled value
Cintl amp vss {0.85p*cap_scale}

* feed, diode and sink
Mfeed i_dtc amp vdd vdd pmos_lvt l=20n nfin=16 $ adds to i_dtc from the bias
Mdiode1 i_dtc i_dtc diode1 vss nmos_lvt l=20n nfin=64
Mdiode2 diode1 i_dtc vss vss nmos_lvt l=20n nfin=64
Cdiodeh i_dtc vdd {0.65p*cap_scale} $ with the diode, filters the feed's noise above about 150 MHz
Cdiodel i_dtc vss {0.85p*cap_scale}
Msink1 sense i_dtc sink1 vss nmos_lvt l=20n nfin=64 $ the diode's size
Msink2 sink1 i_dtc sink2 vss nmos_lvt l=20n nfin=64
Msinkon sink2 phase vss vss nmos_lvt l=20n nfin=64 $ off while ref is high, so that sense holds

* tail
Mstarve1 tail i_dtc starve vss nmos_lvt l=20n nfin=320 $ 5 times the diode, 1.65 ps lsb at tt
Mstarve2 starve i_dtc vss vss nmos_lvt l=20n nfin=320

* input buffer
Min1p in1 in vdd vdd pmos_lvt l=20n nfin=2
Min1n in1 in vss vss nmos_lvt l=20n nfin=2
Min2p in2 in1 vdd vdd pmos_lvt l=20n nfin=8
Min2n in2 in1 vss vss nmos_lvt l=20n nfin=8

* starved driver
Mpull ramp in2 vdd vdd pmos_lvt l=20n nfin=40 $ settles the full bank well inside half a cycle
Mdrive ramp in2 tail vss nmos_lvt l=20n nfin=24
Cbase ramp vss {120f*cap_scale} $ keeps the code 0 ramp clear of the driver and restoring edges

* restoring buffer
Mrest1p rest1 ramp vdd vdd pmos_lvt l=20n nfin=2
Mrest1n rest1 ramp vss vss nmos_lvt l=20n nfin=2
Mrest2p rest2 rest1 vdd vdd pmos_lvt l=20n nfin=4
Mrest2n rest2 rest1 vss vss nmos_lvt l=20n nfin=4
Moutp out rest2 vdd vdd pmos_lvt l=20n nfin=8
Moutn out rest2 vss vss nmos_lvt l=20n nfin=8

* capture pulse
Mdelay1p delay1 out vdd vdd pmos_lvt l=20n nfin=1
Mdelay1n delay1 out vss vss nmos_lvt l=20n nfin=1
Mdelay2p delay2 delay1 vdd vdd pmos_lvt l=20n nfin=1
Mdelay2n delay2 delay1 vss vss nmos_lvt l=20n nfin=1
Mdelay3p delay3 delay2 vdd vdd pmos_lvt l=20n nfin=1
Mdelay3n delay3 delay2 vss vss nmos_lvt l=20n nfin=1
Cdelay1 delay1 vss {0.5f*cap_scale} $ about 45 ps of capture pulse at tt
Cdelay2 delay2 vss {0.5f*cap_scale}
Cdelay3 delay3 vss {0.5f*cap_scale}
Mnandp1 pulse_b out vdd vdd pmos_lvt l=20n nfin=2
Mnandp2 pulse_b delay3 vdd vdd pmos_lvt l=20n nfin=2
Mnandn1 pulse_b out stack vss nmos_lvt l=20n nfin=4
Mnandn2 stack delay3 vss vss nmos_lvt l=20n nfin=4
Mpulsep pulse pulse_b vdd vdd pmos_lvt l=20n nfin=4
Mpulsen pulse pulse_b vss vss nmos_lvt l=20n nfin=4

* bit 7
Mpass7n hold7 pulse code7 vss nmos_lvt l=20n nfin=1
Mpass7p hold7 pulse_b code7 vdd pmos_lvt l=20n nfin=1
Mhold7p hold7_b hold7 vdd vdd pmos_lvt l=20n nfin=1
Mhold7n hold7_b hold7 vss vss nmos_lvt l=20n nfin=1
Mkeep7p keep7p hold7_b vdd vdd pmos_lvt l=20n nfin=1 $ opened by Mcut7p/Mcut7n during the pulse to avoid a ratioed write
Mcut7p hold7 pulse keep7p vdd pmos_lvt l=20n nfin=1
Mcut7n hold7 pulse_b keep7n vss nmos_lvt l=20n nfin=1
Mkeep7n keep7n hold7_b vss vss nmos_lvt l=20n nfin=1
Mtaper7p gate7_b hold7 vdd vdd pmos_lvt l=20n nfin=3 $ the hold node drives the gate driver through a taper, its own inverter only the keeper
Mtaper7n gate7_b hold7 vss vss nmos_lvt l=20n nfin=3
Mgate7p gate7 gate7_b vdd vdd pmos_lvt l=20n nfin=10
Mgate7n gate7 gate7_b vss vss nmos_lvt l=20n nfin=10
Mswitch7 plate7 gate7 vss vss nmos_lvt l=20n nfin=256 $ fins track the capacitor, same 5.5 ps time constant in every bit
Cbank7 ramp plate7 {256.15f*cap_scale} $ 0.15 fF over binary offsets the plate's wire load

* bit 6
Mpass6n hold6 pulse code6 vss nmos_lvt l=20n nfin=1
Mpass6p hold6 pulse_b code6 vdd pmos_lvt l=20n nfin=1
Mhold6p hold6_b hold6 vdd vdd pmos_lvt l=20n nfin=1
Mhold6n hold6_b hold6 vss vss nmos_lvt l=20n nfin=1
Mkeep6p keep6p hold6_b vdd vdd pmos_lvt l=20n nfin=1
Mcut6p hold6 pulse keep6p vdd pmos_lvt l=20n nfin=1
Mcut6n hold6 pulse_b keep6n vss nmos_lvt l=20n nfin=1
Mkeep6n keep6n hold6_b vss vss nmos_lvt l=20n nfin=1
Mtaper6p gate6_b hold6 vdd vdd pmos_lvt l=20n nfin=2
Mtaper6n gate6_b hold6 vss vss nmos_lvt l=20n nfin=2
Mgate6p gate6 gate6_b vdd vdd pmos_lvt l=20n nfin=6
Mgate6n gate6 gate6_b vss vss nmos_lvt l=20n nfin=6
Mswitch6 plate6 gate6 vss vss nmos_lvt l=20n nfin=128
Cbank6 ramp plate6 {128.15f*cap_scale}

* bit 5
Mpass5n hold5 pulse code5 vss nmos_lvt l=20n nfin=1
Mpass5p hold5 pulse_b code5 vdd pmos_lvt l=20n nfin=1
Mhold5p hold5_b hold5 vdd vdd pmos_lvt l=20n nfin=1
Mhold5n hold5_b hold5 vss vss nmos_lvt l=20n nfin=1
Mkeep5p keep5p hold5_b vdd vdd pmos_lvt l=20n nfin=1
Mcut5p hold5 pulse keep5p vdd pmos_lvt l=20n nfin=1
Mcut5n hold5 pulse_b keep5n vss nmos_lvt l=20n nfin=1
Mkeep5n keep5n hold5_b vss vss nmos_lvt l=20n nfin=1
Mtaper5p gate5_b hold5 vdd vdd pmos_lvt l=20n nfin=1
Mtaper5n gate5_b hold5 vss vss nmos_lvt l=20n nfin=1
Mgate5p gate5 gate5_b vdd vdd pmos_lvt l=20n nfin=3
Mgate5n gate5 gate5_b vss vss nmos_lvt l=20n nfin=3
Mswitch5 plate5 gate5 vss vss nmos_lvt l=20n nfin=64
Cbank5 ramp plate5 {64.15f*cap_scale}

* bit 4
Mpass4n hold4 pulse code4 vss nmos_lvt l=20n nfin=1
Mpass4p hold4 pulse_b code4 vdd pmos_lvt l=20n nfin=1
Mhold4p hold4_b hold4 vdd vdd pmos_lvt l=20n nfin=1
Mhold4n hold4_b hold4 vss vss nmos_lvt l=20n nfin=1
Mkeep4p keep4p hold4_b vdd vdd pmos_lvt l=20n nfin=1
Mcut4p hold4 pulse keep4p vdd pmos_lvt l=20n nfin=1
Mcut4n hold4 pulse_b keep4n vss nmos_lvt l=20n nfin=1
Mkeep4n keep4n hold4_b vss vss nmos_lvt l=20n nfin=1
Mtaper4p gate4_b hold4 vdd vdd pmos_lvt l=20n nfin=1
Mtaper4n gate4_b hold4 vss vss nmos_lvt l=20n nfin=1
Mgate4p gate4 gate4_b vdd vdd pmos_lvt l=20n nfin=2
Mgate4n gate4 gate4_b vss vss nmos_lvt l=20n nfin=2
Mswitch4 plate4 gate4 vss vss nmos_lvt l=20n nfin=32
Cbank4 ramp plate4 {32.15f*cap_scale}

* bit 3
Mpass3n hold3 pulse code3 vss nmos_lvt l=20n nfin=1
Mpass3p hold3 pulse_b code3 vdd pmos_lvt l=20n nfin=1
Mhold3p hold3_b hold3 vdd vdd pmos_lvt l=20n nfin=1
Mhold3n hold3_b hold3 vss vss nmos_lvt l=20n nfin=1
Mkeep3p keep3p hold3_b vdd vdd pmos_lvt l=20n nfin=1
Mcut3p hold3 pulse keep3p vdd pmos_lvt l=20n nfin=1
Mcut3n hold3 pulse_b keep3n vss nmos_lvt l=20n nfin=1
Mkeep3n keep3n hold3_b vss vss nmos_lvt l=20n nfin=1
Mtaper3p gate3_b hold3 vdd vdd pmos_lvt l=20n nfin=1
Mtaper3n gate3_b hold3 vss vss nmos_lvt l=20n nfin=1
Mgate3p gate3 gate3_b vdd vdd pmos_lvt l=20n nfin=1
Mgate3n gate3 gate3_b vss vss nmos_lvt l=20n nfin=1
Mswitch3 plate3 gate3 vss vss nmos_lvt l=20n nfin=16
Cbank3 ramp plate3 {16.15f*cap_scale}

* bit 2
Mpass2n hold2 pulse code2 vss nmos_lvt l=20n nfin=1
Mpass2p hold2 pulse_b code2 vdd pmos_lvt l=20n nfin=1
Mhold2p hold2_b hold2 vdd vdd pmos_lvt l=20n nfin=1
Mhold2n hold2_b hold2 vss vss nmos_lvt l=20n nfin=1
Mkeep2p keep2p hold2_b vdd vdd pmos_lvt l=20n nfin=1
Mcut2p hold2 pulse keep2p vdd pmos_lvt l=20n nfin=1
Mcut2n hold2 pulse_b keep2n vss nmos_lvt l=20n nfin=1
Mkeep2n keep2n hold2_b vss vss nmos_lvt l=20n nfin=1
Mtaper2p gate2_b hold2 vdd vdd pmos_lvt l=20n nfin=1
Mtaper2n gate2_b hold2 vss vss nmos_lvt l=20n nfin=1
Mgate2p gate2 gate2_b vdd vdd pmos_lvt l=20n nfin=1
Mgate2n gate2 gate2_b vss vss nmos_lvt l=20n nfin=1
Mswitch2 plate2 gate2 vss vss nmos_lvt l=20n nfin=8
Cbank2 ramp plate2 {8.15f*cap_scale}

* bit 1
Mpass1n hold1 pulse code1 vss nmos_lvt l=20n nfin=1
Mpass1p hold1 pulse_b code1 vdd pmos_lvt l=20n nfin=1
Mhold1p hold1_b hold1 vdd vdd pmos_lvt l=20n nfin=1
Mhold1n hold1_b hold1 vss vss nmos_lvt l=20n nfin=1
Mkeep1p keep1p hold1_b vdd vdd pmos_lvt l=20n nfin=1
Mcut1p hold1 pulse keep1p vdd pmos_lvt l=20n nfin=1
Mcut1n hold1 pulse_b keep1n vss nmos_lvt l=20n nfin=1
Mkeep1n keep1n hold1_b vss vss nmos_lvt l=20n nfin=1
Mtaper1p gate1_b hold1 vdd vdd pmos_lvt l=20n nfin=1
Mtaper1n gate1_b hold1 vss vss nmos_lvt l=20n nfin=1
Mgate1p gate1 gate1_b vdd vdd pmos_lvt l=20n nfin=1
Mgate1n gate1 gate1_b vss vss nmos_lvt l=20n nfin=1
Mswitch1 plate1 gate1 vss vss nmos_lvt l=20n nfin=4
Cbank1 ramp plate1 {4.15f*cap_scale}

* bit 0
Mpass0n hold0 pulse code0 vss nmos_lvt l=20n nfin=1
Mpass0p hold0 pulse_b code0 vdd pmos_lvt l=20n nfin=1
Mhold0p hold0_b hold0 vdd vdd pmos_lvt l=20n nfin=1
Mhold0n hold0_b hold0 vss vss nmos_lvt l=20n nfin=1
Mkeep0p keep0p hold0_b vdd vdd pmos_lvt l=20n nfin=1
Mcut0p hold0 pulse keep0p vdd pmos_lvt l=20n nfin=1
Mcut0n hold0 pulse_b keep0n vss nmos_lvt l=20n nfin=1
Mkeep0n keep0n hold0_b vss vss nmos_lvt l=20n nfin=1
Mtaper0p gate0_b hold0 vdd vdd pmos_lvt l=20n nfin=1
Mtaper0n gate0_b hold0 vss vss nmos_lvt l=20n nfin=1
Mgate0p gate0 gate0_b vdd vdd pmos_lvt l=20n nfin=1
Mgate0n gate0 gate0_b vss vss nmos_lvt l=20n nfin=1
Mswitch0 plate0 gate0 vss vss nmos_lvt l=20n nfin=2
Cbank0 ramp plate0 {2.15f*cap_scale}

* wire loads
Cwire_phase phase vss {0.15f*cap_scale*wire_scale}
Cwire_phase_b phase_b vss {0.15f*cap_scale*wire_scale}
Cwire_share share vss {0.15f*cap_scale*wire_scale}
Cwire_sense sense vss {0.15f*cap_scale*wire_scale}
Cwire_ampout ampout vss {0.15f*cap_scale*wire_scale}
Cwire_amp amp vss {0.15f*cap_scale*wire_scale}
Cwire_i_dtc i_dtc vss {0.15f*cap_scale*wire_scale}
Cwire_diode1 diode1 vss {0.15f*cap_scale*wire_scale}
Cwire_sink1 sink1 vss {0.15f*cap_scale*wire_scale}
Cwire_sink2 sink2 vss {0.15f*cap_scale*wire_scale}
Cwire_starve starve vss {0.15f*cap_scale*wire_scale}
Cwire_in1 in1 vss {0.15f*cap_scale*wire_scale}
Cwire_in2 in2 vss {0.15f*cap_scale*wire_scale}
Cwire_tail tail vss {0.15f*cap_scale*wire_scale}
Cwire_ramp ramp vss {0.15f*cap_scale*wire_scale}
Cwire_rest1 rest1 vss {0.15f*cap_scale*wire_scale}
Cwire_rest2 rest2 vss {0.15f*cap_scale*wire_scale}
Cwire_out out vss {0.15f*cap_scale*wire_scale}
Cwire_delay1 delay1 vss {0.15f*cap_scale*wire_scale}
Cwire_delay2 delay2 vss {0.15f*cap_scale*wire_scale}
Cwire_delay3 delay3 vss {0.15f*cap_scale*wire_scale}
Cwire_pulse_b pulse_b vss {0.15f*cap_scale*wire_scale}
Cwire_stack stack vss {0.15f*cap_scale*wire_scale}
Cwire_pulse pulse vss {0.15f*cap_scale*wire_scale}
Cwire_hold7 hold7 vss {0.15f*cap_scale*wire_scale}
Cwire_hold7_b hold7_b vss {0.15f*cap_scale*wire_scale}
Cwire_keep7p keep7p vss {0.15f*cap_scale*wire_scale}
Cwire_keep7n keep7n vss {0.15f*cap_scale*wire_scale}
Cwire_gate7_b gate7_b vss {0.15f*cap_scale*wire_scale}
Cwire_gate7 gate7 vss {0.15f*cap_scale*wire_scale}
Cwire_plate7 plate7 vss {0.15f*cap_scale*wire_scale}
Cwire_hold6 hold6 vss {0.15f*cap_scale*wire_scale}
Cwire_hold6_b hold6_b vss {0.15f*cap_scale*wire_scale}
Cwire_keep6p keep6p vss {0.15f*cap_scale*wire_scale}
Cwire_keep6n keep6n vss {0.15f*cap_scale*wire_scale}
Cwire_gate6_b gate6_b vss {0.15f*cap_scale*wire_scale}
Cwire_gate6 gate6 vss {0.15f*cap_scale*wire_scale}
Cwire_plate6 plate6 vss {0.15f*cap_scale*wire_scale}
Cwire_hold5 hold5 vss {0.15f*cap_scale*wire_scale}
Cwire_hold5_b hold5_b vss {0.15f*cap_scale*wire_scale}
Cwire_keep5p keep5p vss {0.15f*cap_scale*wire_scale}
Cwire_keep5n keep5n vss {0.15f*cap_scale*wire_scale}
Cwire_gate5_b gate5_b vss {0.15f*cap_scale*wire_scale}
Cwire_gate5 gate5 vss {0.15f*cap_scale*wire_scale}
Cwire_plate5 plate5 vss {0.15f*cap_scale*wire_scale}
Cwire_hold4 hold4 vss {0.15f*cap_scale*wire_scale}
Cwire_hold4_b hold4_b vss {0.15f*cap_scale*wire_scale}
Cwire_keep4p keep4p vss {0.15f*cap_scale*wire_scale}
Cwire_keep4n keep4n vss {0.15f*cap_scale*wire_scale}
Cwire_gate4_b gate4_b vss {0.15f*cap_scale*wire_scale}
Cwire_gate4 gate4 vss {0.15f*cap_scale*wire_scale}
Cwire_plate4 plate4 vss {0.15f*cap_scale*wire_scale}
Cwire_hold3 hold3 vss {0.15f*cap_scale*wire_scale}
Cwire_hold3_b hold3_b vss {0.15f*cap_scale*wire_scale}
Cwire_keep3p keep3p vss {0.15f*cap_scale*wire_scale}
Cwire_keep3n keep3n vss {0.15f*cap_scale*wire_scale}
Cwire_gate3_b gate3_b vss {0.15f*cap_scale*wire_scale}
Cwire_gate3 gate3 vss {0.15f*cap_scale*wire_scale}
Cwire_plate3 plate3 vss {0.15f*cap_scale*wire_scale}
Cwire_hold2 hold2 vss {0.15f*cap_scale*wire_scale}
Cwire_hold2_b hold2_b vss {0.15f*cap_scale*wire_scale}
Cwire_keep2p keep2p vss {0.15f*cap_scale*wire_scale}
Cwire_keep2n keep2n vss {0.15f*cap_scale*wire_scale}
Cwire_gate2_b gate2_b vss {0.15f*cap_scale*wire_scale}
Cwire_gate2 gate2 vss {0.15f*cap_scale*wire_scale}
Cwire_plate2 plate2 vss {0.15f*cap_scale*wire_scale}
Cwire_hold1 hold1 vss {0.15f*cap_scale*wire_scale}
Cwire_hold1_b hold1_b vss {0.15f*cap_scale*wire_scale}
Cwire_keep1p keep1p vss {0.15f*cap_scale*wire_scale}
Cwire_keep1n keep1n vss {0.15f*cap_scale*wire_scale}
Cwire_gate1_b gate1_b vss {0.15f*cap_scale*wire_scale}
Cwire_gate1 gate1 vss {0.15f*cap_scale*wire_scale}
Cwire_plate1 plate1 vss {0.15f*cap_scale*wire_scale}
Cwire_hold0 hold0 vss {0.15f*cap_scale*wire_scale}
Cwire_hold0_b hold0_b vss {0.15f*cap_scale*wire_scale}
Cwire_keep0p keep0p vss {0.15f*cap_scale*wire_scale}
Cwire_keep0n keep0n vss {0.15f*cap_scale*wire_scale}
Cwire_gate0_b gate0_b vss {0.15f*cap_scale*wire_scale}
Cwire_gate0 gate0 vss {0.15f*cap_scale*wire_scale}
Cwire_plate0 plate0 vss {0.15f*cap_scale*wire_scale}
.ends dtc
