# Tuning decks within the CI budget

The dco, power and model benches share the tuning decks of `mayvane/tuning.py`, in which the bias and DCO start from zero supply at band 63 and then step through the settings asked for. Their cost per simulated ns was set less by the ring than by the BUFx2 cells that drive the stepping band bits.

## Why code 0 cost twice code 255

At tt, wire scale 1, the slow half of the band table took 170 CPU-s at fine code 0 against 89 s at code 255, both run at once on an otherwise idle machine. The simulated time differs only by the longer periods (38.5 against 34 ns). With `.options acct` the code 0 deck took 22118 accepted points with 1071 rejected and 7.8 Newton iterations a point, against 18626, 338 and 5.1 at code 255, and 90% of the time went to loading the matrix. A single-code run of band 40 took 3.3 iterations a point at code 0 and 3.2 at code 255, so the cost is in stepping the bands, not in the fine code.

The first 12 ns of the code 0 deck were then run with one change each (scratch, tt, schematic):

| Deck | CPU-s | Iterations | Rejected points |
|---|---|---|---|
| as the bench writes it | 44.3 | 47844 | 265 |
| method=gear | 41.5 | 44633 | 233 |
| fine bits on an ideal 0 V source instead of the TIELO cell | 41.4 | 45032 | 237 |
| band bits from ideal sources through 4266 ohm instead of BUFx2 | 14.5 | 18383 | 0 |

Newton works hardest in the BUFx2 cells' extracted networks after each band step. Bit 0 steps 32 times a table, bit 1 16 times and so on, and at code 0 the ring's slower edges hold each buffer longer in its transition.

## Kit driver on band bits 0 to 3

Band bits 0 to 3 are now driven by the kit driver (`mayvane/driver.py`: a ramp of the kit buffer's measured edge through its measured output resistance, 8.17 ps and 4266 ohm at tt, 12.63 ps and 6307 ohm at slow). Each bench measures the driver once at its corner and passes it to every tuning deck. Bits 4 and 5 keep their BUFx2, for two reasons. They step only three times a table, so their buffers cost little. And with every bit on the driver, the bands with bit 4 or 5 low ran 0.04 to 0.28% slower than with buffers (fast half at code 255, tt), because the gate lines of 1376 and 2752 fins of switch are held less firmly through the driver's large-signal resistance than by a buffer at rest. Steady at band 0 for 6 ns after a step from band 63, the two drivers differed by 0.10% (9.5837 against 9.5931 GHz at tt, 6.4033 against 6.4079 GHz at slow).

The driver's edge is slower into a switch bank than a BUFx2's, so those bits wait longer before a band's window (`tuning.KIT_BAND_SETTLE`, at slow, scaled by the band-0 period at faster corners as before):

| Bit | BUFx2 | kit driver |
|---|---|---|
| 0 | 0.08 ns | 0.15 ns |
| 1 | 0.12 ns | 0.25 ns |
| 2 | 0.2 ns | 0.45 ns |
| 3 | 0.3 ns | 0.75 ns |

They come from the period after a step of one bit from band 8 or band 4 to band 0 at tt, traced for 3 ns. Behind the driver the period was within 1.5e-4 of its final value 0.5 ns after a bit-3 step and 0.3 ns after a bit-2 step, and behind a BUFx2 0.3 and 0.2 ns after. Three ns after the step the two drivers read band 0 within 2e-5 (bit 3) and 4e-5 (bit 2).

With bits 0 to 3 on the driver, the slow half at code 0 took 65 CPU-s in place of 170 (tt, both halves at once), and its bands read within 1.5e-4 of the BUFx2 table except the first band after each bit-3 step (up to 1.6e-3, since removed by the longer bit-3 wait) and the bands after a bit-4 step.

## Drivers compared at tt

Both runs are the dco bench at tt, wire scale 1, schematic: dco_tt_w1 with BUFx2 on every stepping bit, and t_dco_tt_1 with the kit driver on bits 0 to 3.

| Figure | BUFx2 | Kit driver on bits 0 to 3 |
|---|---|---|
| f_low | 2.1952 GHz | 2.1951 GHz |
| f_high | 9.6097 GHz | 9.6029 GHz |
| overlap | 72.26% | 72.50% |
| fine_share | 42.06% | 42.10% |
| codes of 4.0 GHz, fine step | 28, 116, 0.0347% | 28, 116, 0.0347% |
| codes of 5.0 GHz, fine step | 18, 90, 0.0409% | 18, 92, 0.0405% |
| carry_dnl_worst | -0.0053 LSB | -0.0053 LSB |
| ngspice CPU | 494 s | 430 s (machine shared with another bench) |

The median change of a band's frequency was 0.012% and of its share 0.02%. The largest, 0.26% at band 40 and code 255, follows the step from band 56, in which bit 4 turns off through its BUFx2 in both runs. The reading there depends on the phase of the ring at which the switches open, not on the driver (see below).

## Band readings after a switch opens

A band read soon after its switches open depends on the ring's phase at that moment by up to about 0.2%. Band 18 at code 90, read 0.73 ns after a step from band 63 held for 3, 6 and 14 ns, gave 4.9908, 5.0046 and 4.9952 GHz (tt, scratch), while band 63 itself was settled to 3.5e-5 from 6 ns on. The bank node behind a switch that opens keeps the charge it held at that instant and then drifts on leakage for several ns. The band table and the code searches read every band this way, so f_high and the codes of a target move by that much between runs whose windows fall differently.

## START_SETTLE

The bias from zero supply is limited by the fine DAC's reference line, 564000 gate fins on i_unit set by a 0.8 mA sink, which settles with a time constant near 0.6 ns at tt and 1 ns at slow. The ring starts at 2.1 ns (tt) or 2.6 ns (slow), and band 63's period was 3.9e-4 from its final value at 6 ns and 9e-6 at 8 ns at tt, 1.0e-3 and 1.6e-4 at slow. With the 6 ns reduced to 3 ns, band 63 read 1.0% slow at tt. An initial condition on i_unit at its settled 0.5007 V (tt) put the ring 3% off, since the line then starts against a supply at zero. START_SETTLE therefore stays at 6 ns.

## Carries deck

The carries deck times no edge, yet ran at caps of 10 ps (tt, slow) and 4 ps (fast), at which every step sat, for 12898 and 32097 points. With the cap at 100 ps the step follows the truncation error, and the deck takes about 1450 points. Every carry's DNL came out the same to 1e-4 LSB, in 3.6, 2.8 and 3.5 CPU-s at tt, slow and fast against 29.8, 20.0 and 57.4 s (the carries decks of t_dco_C_1 rerun, scratch, schematic). A 1 ns cap moved the DNL by up to 0.001 LSB, and trapezoidal integration at that cap put 0.19 LSB of ringing into it, so the deck keeps gear. Its averages are now taken over time, since the steps are uneven, and 10 ps and 4 ps stay as the caps after a failed run.

## Time steps, tap loads and codes

With the gates after the tap loads' next stages (note: DCO start-up deck stopping at fast with the tap on first gates), the fast corner no longer starts its decks at 1 ps. Each half of the band table takes 50 steps in its shortest period, capped at 3 ps and at 2 ps at fast (note: Time steps of the band table). The codes of 4.0, 4.5 and 5.0 GHz take at most two runs each, predicted from the band table (note: Codes of 4.0, 4.5 and 5.0 GHz from the band table).

## CPU

Runs: dco bench at every corner and wire scale, s4_dco_C_W, working tree, schematic, one run at a time on a machine shared with other benches (load near 6 of 8 cores). No run needed a second attempt.

| Run | ngspice CPU | f_low | f_high | overlap | fine_share | carry_dnl_worst |
|---|---|---|---|---|---|---|
| tt, wire scale 1 | 253 s | 2.1945 GHz | 9.6029 GHz | 72.50% | 42.10% | -0.0053 LSB |
| tt, wire scale 2 | 184 s | 2.1941 GHz | 9.5259 GHz | 72.61% | 42.07% | |
| slow, wire scale 1 | 307 s | 1.3029 GHz | 6.4233 GHz | 52.78% | 41.69% | -0.0026 LSB |
| slow, wire scale 2 | 247 s | 1.3027 GHz | 6.3635 GHz | 51.67% | 41.70% | |
| fast, wire scale 1 | 255 s | 3.8266 GHz | 14.237 GHz | 84.40% | 42.52% | -0.0098 LSB |
| fast, wire scale 2 | 215 s | 3.8258 GHz | 14.138 GHz | 83.56% | 42.47% | |

The six runs took 1462 CPU-s, against 2386 s in the clean-clone run of 21bba97. At tt and slow every figure is within 0.05% or 0.1 point of that run. At fast f_high reads 0.24% (wire scale 1) and 0.29% (wire scale 2) lower, since the fast half of the table now runs at 1.4 ps instead of 1 ps, and f_low 0.06% lower at 2 ps. The codes take four runs at tt and fast and six at slow.

| Deck (wire scale 1, analysis time) | tt | slow | fast |
|---|---|---|---|
| start-up | 19 s | 17 s | 23 s |
| carries | 3 s | 3 s | 4 s |
| band table, four halves | 186 s | 223 s | 187 s |
| codes | 44 s (4 runs) | 63 s (6 runs) | 40 s (4 runs) |
