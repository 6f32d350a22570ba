# Fine bias flicker set the DCO's jitter

The first i_fine chain mirrored a 4-fin band-stage replica (125 uA) through an NMOS diode, an NMOS and PMOS mirror of minimum length, and a 286-fin output device with a gain of 14.3. Every device in the chain added its own relative flicker, and the replica, the two diodes and the mirror were all small. At tt the bias bench read 4.64 nA/rtHz at 1 kHz and 101 pA/rtHz white on i_fine (1.75 mA), which is 3.8 ps rms from 10 kHz to 100 MHz after the loop, from i_fine alone.

The chain is now a single device. The band-stage pull-up replica drives the ring's fine diode directly at the full 1.75 mA, with its gate on en_b as before, so no mirror adds noise and the current follows the band stages at every corner as the small replica does. It is stacked two high (2 x 107 fins, minimum length) to double its gate area. The en inverter's NMOS was widened from 2 to 16 fins because its on-resistance sets the white noise on the source's gate. The same run now reads 0.57 nA/rtHz at 1 kHz and 13.4 pA/rtHz white, which is 0.49 ps. The bias also draws 125 uA less, since the mirror branch is gone.

No filter was added, so no slow node is left for a strike to upset. Every node of the new source that a drain touches (finestack, i_fine, en_b) is held by a device carrying milliamperes or by a 16-fin switch, and the only filter on the path stays the ring's own 0.3 ns RC. In a scratch run at slow, a 1 pC double-exponential strike (5 ps rise, 50 ps fall) on i_fine, of either sign, moved i_fine by up to 160% and left it within 0.003% of its value 2 ns after onset. The same strike on finestack and en_b stopped with the time step too small inside the en buffer, so those two nodes were not struck. At 1.1 mA (slow) the stack replaces 1 pC in about 1 ns. i_fine settles to 1% within 0.5 ns of en at every corner. The sequencer has no bias wait of its own, and the shortest hold before the DCO is used is the preset (16 reference cycles in every testbench, 64 ns).

The i_unit chain (the 4-fin replica, its diode and the minimum-length i_unit mirror) was left as it was. At code 128 the DAC's output carries 0.56 nA/rtHz at 1 kHz from it, or 0.53 ps by the same integration, so it now contributes as much as i_fine, and about twice as much noise current at code 255. The replica's own flicker is the largest part of it.

Runs: bias bench at tt, slow and fast (build/h/bias_tt, bias_slow, bias_fast); the same bench run by hand on the first netlist at tt (build/h/bias_tt_before); DCO bench at tt before and after (build/h/dco_tt_before, build/h/dco_tt), after at slow and fast (build/h/dco_slow, dco_fast) and at the crossings slow at -40 C, fast at 125 C, fast at 0.665 V and cap_scale and res_scale of 0.8 and 1.2 (build/h/dco_slow_cold, dco_fast_hot, dco_fast_low, dco_cap, dco_res). The fine share stayed between 41.1% and 43.2% in all of them. All schematic.
