# Mayvane

Mayvane is a 4.0 to 5.0 GHz fractional-N sampling-clock synthesizer for a radiation-tolerant data converter, designed at transistor level on ASAP7 (0.7 V FinFETs, predictive models). A 250 MHz reference is multiplied by N.f = 16.0 to 20.0. A bang-bang sense-amplifier flip-flop compares the divider output with the reference delayed by an 8-bit DTC, a proportional-integral filter in SystemVerilog drives a five-stage ring DCO, and a first-order modulator sets the divider ratio and the DTC code round(G (1 - r)) that cancels the fractional error.

The ring follows the harmonic-window rule for single-event transients. Its current-starved fine cell carries more than 36% of the loop delay at every band, fine code and corner, so a disturbance short enough to circulate as a third harmonic is swallowed by that stage. The fine cell's current comes straight from a replica of a band-stage pull-up, with no mirror between, so its share tracks the band stages over process, supply, temperature and the passives' spread. Every device of the ring, the fine DAC and the bias's i_fine and i_unit parts is a 20 nm gate, the kit's one gate length, and a longer device is a series stack of them (two gates in the fine cell and its bias, eight in the DAC's units).

```
ref 250 MHz --+--------------> DTC (8 b, switched-cap load) --clk--> SAFF --bbpd--+
              |                      ^ code[7:0]                      ^ d, d_b     |
              |                      |                                |            v
              |   +---------------- logic (SystemVerilog, 250 MHz) <--+-- count[5:0], ref_rt
              |   |  sequencer, PI filter with gears, modulators      |            ^
              |   +-- band[5:0], fine[7:0] --+   p[3:0], div_rst --+  |            |
              |                              v                     v  |            |
              |   bias --> fine DAC --> ring DCO (5 stages) --tap--> divider 4 x TSPC 2/3
              |   (replica and R refs)       |                      +-> DCO counter
              +--> counter retiming          +--tap--> clk_buffer --> clk_out (50 fF)
```

## Results

Figures are from the schematic (transistors with estimated wire loads) unless marked model, and all come from the sign-off in the clean-clone .ci/run of commit 5f4e4bd (eight cores), each from the bench named beside it. The same benches run alone with `signoff sim signoff/mayvane.toml BENCH --corner CORNER` give the same figures, since every run is deterministic. The whole sign-off, `signoff run signoff/mayvane.toml`, ends SIGNOFF OPEN: every row that is not met or not built stands in signoff/pending with its reason.

| Row | Limit | tt | slow | fast | Bench | Status |
|---|---|---|---|---|---|---|
| f_low | at most 4.0 GHz | 2.196 | 1.304 | 3.830 | dco, wire scale 1, the tap on the first gates of the divider, counter and clock buffer | met |
| f_high | at least 5.0 GHz | 9.637 | 6.449 | 14.28 | dco | met |
| band_overlap | at least 25% | 71.9 | 54.5 | 84.3 | dco | met |
| fine_share | at least 36% | 41.9 | 41.5 | 42.3 | dco | met |
| fine_dac_carry (own row) | within 0.1 LSB | -0.0053 | -0.0026 | -0.0098 | dco | met |
| fine_dac_unary_step (own row, the unit cells' mean step) | 0.98 to 1.02 LSB | 1.0000 | 0.9993 | 1.0001 | dco | met |
| band and fine code of 4.0 GHz | | 28, 111 | 10, 81 | 63, 114 | dco | |
| band and fine code of 5.0 GHz | | 18, 94 | 4, 69 | 46, 132 | dco | |
| fine step at 5.0 GHz (the band's mean over codes 0 to 255) | | 0.036%/LSB | 0.038%/LSB | 0.036%/LSB | dco | |
| the doubled-wire rows f_low_wire2, f_high_wire2, band_overlap_wire2, fine_share_wire2 (stretch) | as above | 2.196, 9.560, 72.6, 41.9 | 1.304, 6.388, 54.2, 41.5 | 3.829, 14.19, 83.5, 42.3 | dco at wire scale 2 | met |
| dtc_range | at least 250 ps | 397.8 | 483.8 | 372.7 | dtc | met |
| dtc_step | at most 3 ps | 1.58 | 1.93 | 1.50 | dtc | met |
| DTC runts | none | 0 | 0 | 0 | dtc | met |
| DTC LSB | | 1.560 ps | 1.897 ps | 1.462 ps | dtc | |
| DTC INL after the gain and square-term fit | 0.5 ps (spur budget) | 0.17 | 0.40 | 0.03 | dtc | |
| detector offset (data lag at balance) | | +0.06 ps | -0.78 ps | +0.43 ps | dtc | |
| detector metastability window | | 2.5 ps | 9.8 ps | 0.4 ps | dtc | |
| dtc_range_slow_cold, dtc_step_slow_cold (own rows) | 250 ps, 3 ps | | 441.3, 1.77 | | dtc at slow and -40 C | met |
| dtc_range_fast_hot_low, dtc_step_fast_hot_low (own rows) | 250 ps, 3 ps | | | 405.3, 1.60 | dtc at fast, 125 C and 0.665 V | met |
| dtc_range_fast_passives, dtc_step_fast_passives (own rows) | 250 ps, 3 ps | | | 373.0, 1.48 | dtc at fast with cap_scale and res_scale 1.2 | met |
| power | at most 32 mW | 6.05 | | | power at tt, DCO at 4.984 GHz, divider at 249.3 MHz | met |
| divider_ratio, divider_release, counter_increments (own rows) | 0, 0.5 DCO periods, 0 | 0, 0.29, 0 | 0, 0.48, 0 | 0, 0.17, 0 | blocks | met |
| logic_reset | 0 unknown outputs | 0 | | | logic (Icarus, no corners) | met |
| logic_bench (own row, failed checks of the logic bench closed around the model) | 0 | 0 | | | logic (model parameters of tt) | met |
| lock_typical, lock | at most 5 ps | -0.559 | -1.357 | -0.663 | loop, settling run (wire scale 1) | met |
| lock_max_error (own row, largest error over 64 settled cycles) | at most 10 ps | 3.68 | 3.08 | 2.55 | loop, settling run | met |
| lock_wire2 (stretch) | at most 5 ps | 0.224 | | | loop at wire scale 2, settling run | met |
| lock_count | 0 cycles | 0 | 0 | 0 | loop, transistor pair | met |
| lock_sign | 0 cycles | 0 (9 judged) | 0 (11 judged) | 0 (11 judged) | loop, transistor pair, judged on the difference from its zero-gain run | met |
| lock_transistor_max_error (own row, the gear-2 run's largest error) | at most 14 ps | 15.04 | 11.82 | 15.19 | loop, transistor pair | pending |
| pair's preset off the ring's frequency | within 0.1 code | -0.026 | -0.062 | -0.015 | loop, transistor pair | |
| the pair's difference (gear-2 run less zero-gain run) over its eleven compares | | 0 to 8.91, then 2.95 ps | 0 to 8.57, then 3.30 ps | 0 to 5.37, then 0.13 ps | loop, transistor pair | |
| bandwidth | 3.5 to 6.5 MHz | 3.609 to 6.309 | 3.612 to 6.363 | 3.607 to 6.316 | model (L(z) from schematic parameters, at 4.0, 4.5 and 5.0 GHz, both ends of the sigma_t window of 1.6 to 2.9 ps and of the fine gain's count error) | met for sigma_t of 1.6 to 2.9 ps (assumed); not yet shown at the detector's jitter, which waits for the jitter budget |
| phase_margin | at least 50 deg | 57.90 | 57.66 | 58.10 | model (same cases) | met for sigma_t of 1.6 to 2.9 ps (assumed); not yet shown at the detector's jitter, which waits for the jitter budget |
| fine gain's count error, shape-corrected gain error, loop delay D | | 1.49 to 1.90%, -0.38 to -0.20%, 2.09 cycles | 1.49 to 1.81%, -0.23 to +0.54%, 2.13 to 2.15 | 1.52 to 1.89%, -0.58 to -0.41%, 2.05 to 2.06 | model, from the bench's own transistor runs | |
| cold_lock | at most 3000 ns | 2625.4 | 2628.4 | 2749.4 | model, worst of the cold starts at N.f = 16.0, 18.25 and 20.0 and three release phases, with the bias's settling from power-up added | met |
| relock | at most 1000 ns | 567.9 | 595.9 | 439.9 | model, worst of band MSB and bit-0 flips at release phases of -0.5, 0 and +0.5 DCO period | met |
| phase_hit (own row, 200 ps hit in lock, back to a 20-compare mean under 5 ps) | at most 1000 ns | 427.9 (0 losses) | 427.9 (0 losses) | 435.9 (0 losses) | model | met |
| spur | at most -35 dBc | -36.10 | -38.84 | -40.98 | model, DTC law from 19 transistor codes, calibration on, 248 words predicted and three run | met |
| closed-loop model at 18.25, mean of the last 20 compares | | -0.056 ps | -1.053 ps | +0.606 ps | model (the model's deck, not a row) | |
| model_phase_step, model_freq_step, jitter, strike, mismatch and flow rows | | not built | | | | pending |

The closed loop runs in the two-run form that the specification allows, because the whole analog top costs 7 to 13 CPU-s a simulated nanosecond at tt and a settling run from -30 ps would take hours a corner. The loop bench first fits its stand-ins on transistors at the corner: the DTC's delay and LSB (which set the register gain G), the DCO's frequency at two fine codes of the band chosen for 4.5625 GHz with the divider, counter and clock buffer on its tap, and the divider's output edge delay and the count at which it takes p (benches/loop/divider_fit.py). Every deck that holds the transistor DTC starts its switched-capacitor reference settled, from settle runs of the DTC table's deck, and each run checks its first cycles against the settled state. The circuits are plain decks (benches/loop/settling.sp, transistor.sp, dco_code.sp, dtc_table.sp) and the bench writes only the corner's sources, codes and analysis.

The settling run has the DCO (Verilog-A, fitted), the divider and the counter as stand-ins and the DTC, detector and bias as transistors, with the RTL acting through d_cosim. It starts from the preset band and fine code with -30 ps at the first compare at N.f = 18.25, runs gear 2 for 64 cycles and then 64 cycles of tracking. Its last 20 compares give loop.lock_error_ps and its last 64 loop.max_error_ps (note: Settling run from gear 2).

The transistor pair has every analog block as transistors and the same RTL for ten reference cycles, started at the settling run's mean fine code rounded to a whole code. A start run at that code, with both gains at zero, measures the ring, and the word nearest its frequency is the pair's, so the pair starts within a tenth of a code of lock (loop.preset_error_codes). One run of the pair is in gear 2 (Kp of one code a decision, about 1.4 ps a cycle) and the other has both gains at zero, with the same deck, preset, word and reference steps: the first compare at -6 ps and a step of +10 ps after the fifth. The difference of the two runs' ring lags cancels the DTC's rounding, the divider's ratio pattern and the ring's drift, and leaves the loop's correction. loop.sign_errors counts the decisions against an error over 1 ps about the detector's balance (measured on transistors at the loop's own DTC codes, benches/loop/balance.py), each decision whose difference does not move the way it asks by at least half of Kp times the fine step times the reference period, the filter words that do not move as their decision asks, one for each judged compare short of six, and one for a run whose decisions all have one sign. loop.count_errors compares the counts with the ratios computed from the word, with two carries in the ten cycles, and loop.transistor_max_error_ps, the gear-2 run's largest error, is held to 14 ps by the project's row lock_transistor_max_error (note: Transistor run paired with a zero-gain run). The stretch row lock_wire2 reads the settling run alone, so at wire scale 2 the bench makes no balance, start or pair run.

At tt (loop in the clean-clone .ci/run of commit 5f4e4bd, schematic) the fit chose band 21, where 4.5625 GHz falls at fine code 54.75 with a fine step of 0.036% a code, the DTC gave 144.2 ps at code 0 and 1.563 ps a code, the detector's balance was +0.29 ps, and the transistor divider's output edge followed its DCO edge by 89.18 ps. The settling run took the first compare's -28.9 ps to -0.559 ps over its last 20 compares, at most 3.68 ps over its last 64. The start run at code 55 set the pair's word to 18.267151, and its zero-gain run stayed 0.026 codes from that word's frequency. The gear-2 run's errors were -6.02, -1.00, -1.08, 0.15, 0.76, then after the +10 ps step 12.08, 15.04, 12.34, 11.91, 9.85 and 8.08 ps, and the zero-gain run's -6.02 to -5.35 and then 4.49 to 6.13 ps. Their difference, the loop's own correction, grew to 8.91 ps and came back to 2.95 ps, and every count, decision and correction was right in nine judged compares. The largest error, 15.04 ps, is over the 14 ps of lock_transistor_max_error, because the zero-gain run's own error follows the DTC's delay at the pair's codes, which the pair takes from a line between codes 0 and 255 with the calibration off (note: Transistor pair over its largest error at tt); that row stands pending. At slow (same run) the fit chose band 7 (code 158.08), the balance was +0.16 ps and the divider's edge delay 125.54 ps; the settling run gave -1.357 ps and at most 3.08 ps, the pair's word 18.322693 left the zero-gain run 0.062 codes off, the gear-2 run went from -5.89 to -1.24 ps before the step and reached 11.82 ps after it, and the difference grew to 8.57 ps and came back to 3.30 ps, with eleven judged compares and nothing wrong. At fast (same run) the fit chose band 54 (code 178.96), the balance was +0.56 ps and the divider's edge delay 65.72 ps; the settling run gave -0.663 ps and at most 2.55 ps, and the pair's word 18.252808 left the zero-gain run 0.015 codes off. Both runs of the fast pair swing by about 6 ps from compare to compare with the modulator's residue before any correction acts (-6.15, -15.08, -0.22 and -12.37 ps in the zero-gain run), so the gear-2 run's largest error, 15.19 ps at the second compare, is over the row there too; the cause is not found yet. The difference grew to 5.37 ps after the step and came back to 0.13 ps, with eleven judged compares and nothing wrong. The stretch row lock_wire2 gave 0.224 ps at tt (at most 2.19 ps over the last 64 compares, same run).

The blocks, power and bias benches keep each circuit as a plain ngspice deck in the bench's folder (benches/blocks/divider.sp, counter.sp and buffer.sp, benches/power/power.sp, benches/bias/noise.sp and startup.sp). Such a deck holds the block under test, its loads, supplies, kit drivers and tie cells and the solver options that stay the same between attempts, and includes the project's levels (spice/) and the folder's common parts (tap.sp, loads.sp) by paths relative to itself. The bench's Python writes only what changes between runs (the corner's header, clock and PWL sources, codes and the analysis) into a run deck in the run folder, which includes the circuit deck, and measures the results. A run deck can be rerun by hand with `SPICE_USERINIT_DIR=RUN/spice ngspice -b DECK.sp`, RUN being the folder given to `--out`, whose spice/.spiceinit loads bsimcmg.osdi. The run deck holds absolute paths, so it runs from any folder. Source text that several benches write (PWL levels, clocks, supply ramps, code bits through kit buffers and tie cells) comes from mayvane/stimulus.py, and the edge measurements (crossings, cycle counts, pulse widths, duty cycle, transition times and full logic transitions with runts) are in mayvane/waveform.py.

The blocks bench (`make bench-blocks`) checks the divider, the DCO counter and the output buffer, and gave at every corner: no ratio error over ratios 16 to 21 with p changing on the reference's falling edge, the first divider edge after a release within 0.5 DCO periods of the compare edge, divider pulses of at least 1.59 ns, no counter error over three reference edges at 5 GHz and at the top frequency, and a buffer duty cycle of 50.3 to 51.2% into 50 fF (blocks at each corner in the clean-clone .ci/run of commit 5f4e4bd).

The bias bench (`make bench-bias`) checks the noise and start-up of the bias with its real loads: the ring's fine diode, the fine DAC at code 128 and the DTC's diode. Two .noise runs give the density of the current of i_fine and of the DAC's output, and each jitter figure is that noise carried to the DCO with d ln f / d ln i_fine = 0.39 (a fixed input, not measured by the bench), shaped by the error transfer 1 / (1 + L(z)) of the linearised bang-bang loop (sigma_t 2.2 ps, Kp K_DCO / f = 5e-5, Ki = Kp / 32, a delay of 2 reference cycles at 250 MHz, crossover near 3 MHz), and integrated from 10 kHz to 100 MHz. A transient that brings the supply up from zero with en low and raises en 20 ns later gives each current's settling time to within 1%, counted from en's midpoint. It starts with uic, because the operating point with en low fails once the DAC and the ring's diode are stacks (note: Operating point of the DCO under the OSDI model). No specification row reads these figures. Its run decks are noise_vfine.sp, noise_vdac.sp and startup.sp.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| i_fine | 1.754 mA | 1.106 mA | 2.715 mA | bias, each corner (bias runs of commit 21bba97 by signoff sim, schematic) |
| i_fine noise at 1 kHz | 0.568 nA/rtHz | 0.380 nA/rtHz | 0.797 nA/rtHz | same runs |
| i_fine noise, white (100 MHz) | 13.3 pA/rtHz | 11.9 pA/rtHz | 14.4 pA/rtHz | same runs |
| jitter from i_fine, 10 kHz to 100 MHz after the loop | 0.47 ps | 0.61 ps | 0.37 ps | same runs |
| DAC output at code 128 | 0.231 mA | 0.157 mA | 0.353 mA | same runs |
| DAC output noise at 1 kHz, code 128 | 0.302 nA/rtHz | 0.210 nA/rtHz | 0.412 nA/rtHz | same runs |
| jitter from the DAC output at code 128, weighed against i_fine | 0.33 ps | 0.43 ps | 0.27 ps | same runs |
| i_fine settling to 1% after en | 2.11 ns | 1.69 ns | 2.06 ns | same runs |
| i_unit settling to 1% after en | 1.24 ns | 1.08 ns | 0.96 ns | same runs |
| i_dtc settling to 1% after en | 0.18 ns | 0.16 ns | 0.14 ns | same runs |

The first i_fine chain, run through the same bench at tt, gave 4.64 nA/rtHz at 1 kHz, 101 pA/rtHz white and 3.79 ps. The i_unit chain (a 16-fin replica into a 128-fin diode, and a 192-fin sink of 0.80 mA at tt into the DAC's 450-unit reference) carries about ten times the current that it did, so a 1 pC strike on the DAC's gate line is taken up within about 2 ns, and the DAC's noise at code 128 halved (0.302 against 0.612 nA/rtHz at 1 kHz and 0.33 against 0.56 ps at tt, bias runs of this revision and of the previous one). i_fine settles more slowly than before (2.1 against 0.15 ns at tt). Its source is up within 0.2 ns of en, but the DAC's current, which shares the fine diode, comes up about 2 ns after en while the bias slews the DAC's larger gate line, and the fine diode's rising voltage then takes 1.4% off i_fine. The logic waits 256 ns for the bias.

The bias strike bench (`make bench-bias_strike`, and `signoff sim signoff/mayvane.toml bias_strike --corner slow`) strikes 1 pC (double exponential, 5 ps rise, 50 ps fall) on each bias line that a drain touches, in each polarity that a drain there collects: an NMOS drain pulls its net down and a PMOS drain pushes it up. The deck holds the bias, the fine DAC and the ring as drawn, at band 19 and fine code 130 (4.93 GHz) at tt and band 5 and fine code 163 (4.97 GHz) at slow, with the tap loaded by the first gate of each next block and that gate's own next stage. The kit's cards carry no junctions, so each strike places a diode for the struck drains' junction (1e-18 A and 100 ohm for one fin, scaled by the struck drains' fins, estimates) on the struck net alone. Each strike is its own run from the operating point, and pgate and i_fine, which carry the ring's cycle, are struck at two phases a quarter period apart, the worse being kept. No row reads these figures, and `signoff run` does not run the bench. The period change is the mean of six periods 10 ns after onset against the six before it, and the recovery times run from onset to the end of the last single period outside 2% and outside 0.1% of that prior period.

| Struck net, polarity | Period change after 10 ns, tt | slow | Back within 2%, tt | slow | Back within 0.1%, tt | slow |
|---|---|---|---|---|---|---|
| i_unit, down | 0.012% | 0.043% | 1.15 ns | 2.11 ns | 2.56 ns | 4.11 ns |
| i_unit, up | 0.011% | 0.042% | 1.85 ns | 3.09 ns | 3.69 ns | 6.53 ns |
| pgate, down | 0.012% | 0.041% | 0.77 ns | 0.96 ns | 1.58 ns | 2.16 ns |
| pgate, up | 0.011% | 0.047% | 1.37 ns | 1.65 ns | 2.19 ns | 2.86 ns |
| i_fine, down | 0.011% | 0.045% | 1.88 ns | 2.56 ns | 2.90 ns | 4.38 ns |
| i_fine, up | 0.012% | 0.047% | 1.27 ns | 1.77 ns | 2.42 ns | 3.37 ns |
| en_b, down | 0.010% | 0.039% | 0.94 ns | 1.33 ns | 2.15 ns | 3.33 ns |
| en_b, up | 0.010% | 0.040% | 1.31 ns | 1.71 ns | 2.74 ns | 4.14 ns |
| ref, down | 0.011% | 0.046% | 0 (never out) | 0 (never out) | 2.42 ns | 4.23 ns |
| ref, up | 0.012% | 0.041% | 1.15 ns | 2.12 ns | 2.76 ns | 4.32 ns |
| finestack, up | 0.011% | 0.039% | 0.93 ns | 1.31 ns | 1.94 ns | 2.71 ns |
| unstruck drift over the same 10 ns | 0.010% | 0.038% | | | | |

These are from the bias_strike runs of commit 466b3cd at tt (262 CPU-s) and slow (254 CPU-s), schematic, whose tap loads had three-fin next stages. The deck now includes the tuning decks' benches/tap_loads.sp, with the next stages at their blocks' own fins, and has not been run again since. Every struck line is back within 2% well before 10 ns, and 10 ns after onset the period differs from the unstruck run's own drift by at most 0.009 points. The previous circuits (a 76 uA sink on i_unit, pgate on a sixth of i_fine), run through the same bench, also recovered within 2% by 10 ns (worst 0.009% at tt and 0.032% at slow), because the junction diodes dump most of the charge into the rail. The 4.9 to 5.2% at slow that the design review found came from strike decks with no junction, in which the struck line swings to several volts and keeps the charge. With the junctions the redesign shows in the recovery: after an i_unit strike pulling the line down, the period is back within 0.1% after 2.56 ns at tt and 4.11 ns at slow, against 4.37 and 5.74 ns before, and after a pgate strike pushing it up within 2% after 1.37 and 1.65 ns, against 1.98 and 2.63 ns. An i_unit strike pushing the line up now takes 6.53 ns to come within 0.1% at slow, against 5.89 ns before, and is the slowest case. Right after onset single periods move much more than 2%: a pgate strike pushing it up stretches one period by 230 to 330%, a phase step of several hundred picoseconds that a strike row on the loop's phase must cover.

The DTC captures its code on its own output edge through a latch in each bit whose keeper is cut while the capture pulse is high, so every bit takes its code at every corner and crossing run, including slow at -40 C, where the earlier ratioed latch lost bits 4 to 7. The tail current follows a switched-capacitor reference clocked by the reference, so the LSB is a ratio of capacitors times the reference period, and it spreads 1.30 times over tt, slow, fast and the three crossings (1.462 to 1.897 ps), where the resistor reference spread 3.21 times and missed two crossing rows (note: DTC tail current from a switched-capacitor reference). The reference needs 26 to 62 ns from power-up to settle, so every bench that holds the DTC starts it from the settled state found by settle runs of its own deck and checks each run's first cycles against it (mayvane/dtc.py, note: DTC reference started settled). A 120 fF base capacitor on the ramp keeps the first codes' steps even, and the INL after the gain and square-term fit is 0.03 to 0.40 ps at tt, slow and fast (same run). The dtc bench hangs the divider's release cell on the DTC output and sweeps the data lag at code 0 through the detector's balance, which gives the offset and the metastability window in the table above. In the code sweep the detector's data comes from ramps behind the kit buffer's measured output resistance, since none of its edges is timed there, while the reference and the detector sweep's data keep their kit cells. At a crossing of the specification's ranges, where only the range and the largest step are judged, the bench runs the 256-code sweep alone, without the jump cycles and the detector sweeps (note: DTC bench cost at the corners and crossings).

The fine DAC steers each unit through its own switch fin, so every switch that feeds the output runs at the same current density and every unit source steered there sits at the same drain voltage. The major carries' systematic DNL is within 0.01 LSB at each corner, where it was -0.16 to -0.33 LSB with the switches at unequal current densities. The dco bench prints the DNL of each major carry from the DAC's current into the fine cell at codes on both sides of the carry, and the Fine DAC document lists them by corner (section Carries). The DCO tuning decks of the dco, power and model benches load the tap with the first gate of the divider, the DCO counter and the clock buffer, each driving its own next stage, whose output carries the gates that the real next stage drives as a capacitance (benches/tap_loads.sp). Against the whole blocks in the same decks at tt (band table at codes 0 and 255, schematic), every band's frequency moved by less than 0.07% and its fine share by less than 0.1%, f_low, f_high and fine_share by less than 0.03%, and each band's mean fine step, taken over 40 periods at codes 0 and 255, by at most 0.024%, while the whole blocks cost the band table 2.75 times its CPU time (note: DCO tuning decks with the tap on first gates). Band bits 0 to 3, which step most often in the band table, are driven by the kit driver, a ramp with the kit buffer's measured edge through its measured output resistance (mayvane/driver.py), and bits 4 and 5 keep their BUFx2 (note: Tuning decks within the CI budget). Each half of the band table runs at 50 steps a period of its fastest band, capped at 3 ps (2 ps at fast, where larger caps stop at the tie cell), and each code run at its band's step, so that a prediction and the run that checks it share one step (note: Time steps of the band table). The codes for 4.0, 4.5 and 5.0 GHz come from the band table's two codes and at most two runs each (note: Codes of 4.0, 4.5 and 5.0 GHz from the band table). The band table's fast bands read before some slow state of the ring has settled, by up to 0.45% at band 0, which no row comes near (note: Fast bands of the band table read before the ring has settled).

doc/plots holds three plots generated by the benches and copied from their tt runs in the clean-clone .ci/run of commit 5f4e4bd: dco_tuning.png, written by the dco bench (benches/dco, schematic), lock_transient.png, written by the loop bench (benches/loop, schematic) from its settling run and its transistor pair, and model_cold_lock.png, the model bench's slowest cold start at tt, which the bench writes as model_cold.png (benches/model, model).

## Running

| Command | What it does |
|---|---|
| `make` | builds the RTL for co-simulation (Icarus) and the Verilog-A model (OpenVAF), then runs the blocks bench at the typical corner, whose rows are all met (65 CPU-s and about a minute in a fresh clone of commit 21bba97, builds included) |
| `make bench-loop` | the loop bench at the typical corner, which prints its figures and writes lock_transient.png into its run folder. `signoff sim` judges every row of the bench and reads no pending list, so it exits non-zero while the model comparison rows (model_phase_step, model_freq_step) are not built; read its `row ...` lines for the other loop rows |
| `make test` | pytest for the measurement code, the RTL tests and the latch check through Yosys, then `signoff run signoff/mayvane.toml`, whole |
| `make bench-NAME` | one bench (dco, dtc, bias, bias_strike, blocks, power, loop, model) at the typical corner; the CPU table below gives each one's time |
| `make crossings` | each block's bench at the crossings of the specification's ranges, outside CI |
| `bash .ci/run` | what CI runs: installs the Python packages, checks the tools, then `make test` |

The sign-off command, `signoff`, is a tool the project needs and does not contain. It judges every figure against the locked limits in signoff/mayvane.limits.toml. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row, block and planted fault that is not met or not built yet.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with OSDI | every bench; ASAP7's BSIM-CMG is loaded as bsimcmg.osdi |
| OpenVAF | compiles model/*.va |
| Icarus Verilog 13 | the RTL in co-simulation (d_cosim, simulation="ivlng") and its tests |
| Yosys 0.69 with read_slang | elaborates pll_logic in tests/test_rtl_synth.py, which fails on an inferred latch |
| signoff | the project's sign-off |
| Python 3.11 | numpy, scipy, matplotlib and pytest; .ci/run installs the last three |

The ASAP7 kit is read from `$PDK_ROOT/asap7`, so PDK_ROOT must be set. signoff takes from it:

| Path under $PDK_ROOT/asap7 | Use |
|---|---|
| models/ngspice/7nm_TT.pm, 7nm_SS.pm, 7nm_FF.pm | the FinFET models of the corner's process (7nm_TT.pm at tt, 7nm_SS.pm at slow, 7nm_FF.pm at fast), included by each bench's header ($SIGNOFF_HEADER) |
| models/osdi/bsimcmg.osdi | BSIM-CMG, loaded by the ngspice start-up file that signoff writes |
| netlist/*.sp | the standard-cell netlists; the benches use BUFx2_ASAP7_75t_R, TIEHIx1_ASAP7_75t_R and TIELOx1_ASAP7_75t_R (asap7sc7p5t_28_R.sp), which signoff puts into $SIGNOFF_NETLIST |

The benches read the kit only through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. .ci/run checks that $PDK_ROOT/asap7 exists and simulates one FinFET through bsimcmg.osdi with 7nm_TT.pm before `make test`.

## CPU time

Every figure below is from one run, the sign-off in the clean-clone .ci/run of commit 5f4e4bd, with the stock ngspice, one thread a run, on an eight-core machine that ran nothing else. Each bench prints the user and system time of its finished child processes (ngspice, and Icarus inside it) on its last line. signoff runs the benches side by side, and for most of that run ten or more ngspice processes shared the eight cores, so a bench's CPU time is higher than the same bench run alone. The bias and bias_strike benches have no row, so the sign-off does not run them.

| Bench | tt | slow | fast | All its runs, against its line of the plan's CI budget |
|---|---|---|---|---|
| dco (start-up, carries, 64 bands at two codes as chained runs, codes at 4.0, 4.5 and 5.0 GHz), wire scale 1 | 291 s | 348 s | 304 s | |
| dco, wire scale 2 (start-up and band table) | 235 s | 292 s | 245 s | 28.6 min against 30 |
| dtc (settle runs, 256-code sweep, jump cycles and detector sweeps) | 830 s | 757 s | 963 s | |
| dtc at the crossings of its own rows (settle runs and code sweep) | | 704 s (-40 C) | 590 s (125 C, 0.665 V), 697 s (passives 20% high) | 75.7 min against 45 |
| loop (kit driver, DTC settle runs and table, detector balance, DCO and divider fits, settling run of 136 cycles, start run, transistor pair), wire scale 1 | 2061 s | 2117 s | 2724 s | |
| loop, wire scale 2 (fits and settling run) | 848 s | | | 129.2 min against 80 |
| model (DCO probe, band table, chord and fine-step runs, DTC settle runs, DTC and detector, bias from power-up, tracking run, cold starts, upsets, phase hits, spur) | 1787 s | 1566 s | 1774 s | 85.5 min against 55 |
| blocks | 106 s | 110 s | 146 s | |
| power (probe, three tuning runs, DTC settle runs, kit input, the whole analog top) | 426 s | | | 13.1 min with blocks, against 10 |
| logic (Icarus, 16 closed-loop cases and the reset test) | 281 s | | | 4.7 min |

The benches took 336.7 CPU-minutes against the 215 that the plan's CI budget gives what is built, and the sign-off's spec stage took 54.7 minutes elapsed, the loop at fast (2724 CPU-s) setting its end. The dtc, loop, model and power lines are over, and signoff/pending holds them (cpu_budget_lines, model_cpu_budget) with the levers measured. The DTC's switched-capacitor reference with its settle runs, the fine DAC's unit cells, the transistor pair of the loop and the model's fine-step pairs and spur runs are what grew since the clean-clone run of commit bee7c1f, in which the same benches took 204.8 CPU-minutes and the whole run 29.0 minutes. After the spec stage the sign-off runs each planted fault on a patched copy, which runs the model bench again at every corner for dtc_bank_weight and the logic bench for dtc_code_late. The run of 5f4e4bd was stopped during those fault runs, so its whole elapsed time is not recorded here. The dco bench's levers are in the note DCO bench with chained tuning runs, and the loop bench's table by run and corner in the note Loop bench CPU against its budget.

## Ports

pll_analog (spice/pll_analog.sp), the analog top. Buses are listed MSB first in the subcircuit's port list.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| ref | input | 1 | 250 MHz reference, into the DTC and the DCO counter's retiming |
| en | input | 1 | bias enable, high on (the benches tie it high) |
| band5..band0 | input | 6 | DCO band, the capacitor banks of the ring: band 0 is the fastest, band 63 the slowest |
| fine7..fine0 | input | 8 | DCO fine code, binary part, through the fine DAC into the current-starved fine cell: a higher code runs faster |
| unary3..unary0 | input | 4 | the fine DAC's four unit cells of one LSB each, beside the binary code (two on at mid) |
| p3..p0 | input | 4 | divider ratio minus 16 |
| div_rst | input | 1 | high holds the divider in reset; it is released on the first rising DTC output edge after div_rst falls |
| code7..code0 | input | 8 | DTC code; the delay grows with it, about 1.65 ps a code at tt |
| clk_out | output | 1 | the DCO tap through the output buffer, into the converter's 50 fF clock load |
| bbpd, bbpd_b | output | 1 each | the SAFF's decision and its complement, taken on the DTC output edge: 1 when the divider edge came first (DCO fast) |
| count5..count0 | output | 6 | DCO counter: half the DCO cycles modulo 64, binary, sampled on the rising edge of ref_rt; the word changes after the reference's rising edge, by up to about two DCO periods plus the counter's own delay through its retiming and sampling flops, so the flow constrains its input delay against clk (Logic not built yet, section DTC code and count timing in the flow) |
| ref_rt | output | 1 | the reference retimed to the counter's first stage, on which count is sampled |
| vdd, vss | supply | 1 each | supply (0.7 V at tt) and ground |

pll_logic (rtl/pll_logic.sv), the logic top. It takes most of its settings as ports, and N.f, the code overrides and the status through a small synchronous register port. doc/logic.rst describes the cold start, lock detection, the restarts and the register map.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk | input | 1 | the 250 MHz reference; the sequencer, loop filter and band register move on its rising edge, the modulator on its falling edge |
| rst_n | input | 1 | asynchronous reset, active low |
| cold_start | input | 1 | 1 runs the cold start (bias wait, band search, fine gain, gears of 64 cycles), 0 the preset path from the preset ports; changed only in reset |
| bbpd | input | 1 | detector decision from pll_analog, 1 when the divider edge came first (DCO fast) |
| count | input | 6 | DCO counter word from pll_analog, one count every two DCO periods; read by the band search and the fine-gain measurement of the cold start |
| n_int | input | 5 | integer part of N.f until N_INT is written; the ratio is 16 + n_int[3:0] when n_int[4] is set, and words below 16 are taken as 16 |
| n_frac | input | 16 | fractional part of N.f, in units of 2^-16, until N_INT is written |
| dtc_gain | input | 8 | G, the DCO period in DTC codes, which scales the DTC code round(G (1 - r) + H r (1 - r)); the calibration's start value |
| calibrate | input | 1 | 1 runs the DTC gain calibration (sign LMS of G and the square term H) in tracking, and lock is reported only once it has settled |
| preset_band | input | 6 | band loaded while presetting |
| preset_fine | input | 8 | fine code loaded while presetting, and the integrator's whole part |
| preset_fraction | input | 6 | the integrator's six bits below the fine code at the preset |
| preset_length | input | 8 | reference cycles of presetting before the divider's release (0 counts as 1) |
| track_gain | input | 12 | gains of gear 3 (tracking) on the preset path: Kp of track_gain x 2^-12 and Ki of track_gain x 2^-17 fine codes a decision (512 is Kp of 1/8 code); the cold start uses found_gain |
| first_gear | input | 2 | gear at the release: 0 to 2 are the cold-start gears, 3 is tracking |
| gear_length | input | 8 | reference cycles in each gear below 3 on the preset path's first start, at least 16 |
| reg_write | input | 1 | register write, taken on the rising edge of clk |
| reg_address | input | 4 | register address (map in doc/logic.rst) |
| reg_write_data | input | 16 | data written |
| reg_read_data | output | 16 | the register addressed on the previous rising edge (0 from reset) |
| band | output | 6 | DCO band: 63 (slowest) from reset, then each band the search tries and the one it keeps (cold start) or preset_band (preset path), or the override band |
| fine | output | 8 | DCO fine code, binary part: held within one code of the filter's integrator in tracking, or the override code |
| unary | output | 4 | the fine DAC's unit cells, thermometer coded, each one LSB: the filter's proportional term, dither and residue; the code that the DCO sees is fine + cells on - 2 |
| p | output | 4 | divider ratio minus 16, from the first-order modulator |
| dtc_code | output | 8 | DTC code round(G (1 - r) + H r (1 - r)), r the modulator's residue; with n_frac = 0 it keeps its value (0 from reset); or the override code |
| div_rst | output | 1 | divider reset: high from reset through presetting, low from the release |
| gear | output | 2 | the loop filter's gear, 3 in tracking |
| locked | output | 1 | lock declared in tracking, low from reset and from every loss or restart |
| found_band | output | 6 | band kept by the last search, held apart from band (63 from reset) |
| found_gain | output | 12 | tracking gain measured by the cold start, in the units of track_gain (0 from reset) |

## Layout

| Path | Contents |
|---|---|
| spice/ | one block a file: leaves, and the levels dco, divider and pll_analog |
| rtl/ | SystemVerilog modules, pll_logic top; rtl/sim holds the co-simulation wrapper and the Icarus testbenches |
| model/ | Verilog-A DCO and the behavioural stand-ins |
| benches/ | one folder a bench |
| mayvane/ | measurement code used by the benches |
| signoff/ | mayvane.toml, the locked limits copy, pending |
| tests/ | pytest; cases/ holds test inputs written for the project |
| doc/ | design review table, the fine DAC, the rules for logic not built yet, design notes, plots |
