# Mayvane

Mayvane is a 4.0 to 5.0 GHz fractional-N sampling-clock synthesizer for a radiation-tolerant data converter, designed at transistor level on ASAP7 (0.7 V FinFETs, predictive models). A 250 MHz reference is multiplied by N.f = 16.0 to 20.0. A bang-bang sense-amplifier flip-flop compares the divider output with the reference delayed by an 8-bit DTC, a proportional-integral filter in SystemVerilog drives a five-stage ring DCO, and a first-order modulator sets the divider ratio and the DTC code round(G (1 - r)) that cancels the fractional error.

The ring follows the harmonic-window rule for single-event transients. Its current-starved fine cell carries more than 36% of the loop delay at every band, fine code and corner, so a disturbance short enough to circulate as a third harmonic is swallowed by that stage. The fine cell's current comes straight from a replica of a band-stage pull-up, with no mirror between, so its share tracks the band stages over process, supply, temperature and the passives' spread.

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

Figures are from the schematic (transistors with estimated wire loads) unless marked model, each from the `signoff sim signoff/mayvane.toml BENCH --corner CORNER` run named beside it, with the stock ngspice. The whole sign-off, `signoff run signoff/mayvane.toml`, ends SIGNOFF OPEN: every row that is not met or not built stands in signoff/pending with its reason.

| Row | Limit | tt | slow | fast | Run | Status |
|---|---|---|---|---|---|---|
| f_low | at most 4.0 GHz | 2.236 | 1.328 | 3.903 | dco, each corner (runs of this revision, wire scale 1, divider, counter and clock buffer on the tap) | met |
| f_high | at least 5.0 GHz | 9.632 | 6.398 | 14.26 | dco, each corner (same runs) | met |
| band_overlap | at least 25% | 71.8 | 52.1 | 83.7 | dco, each corner (same runs) | met |
| fine_share | at least 36% | 42.2 | 42.2 | 42.5 | dco, each corner (same runs) | met |
| fine_dac_carry (own row) | within 0.1 LSB | -0.0031 | +0.0048 | -0.0025 | dco, each corner (same runs) | met |
| band and fine code of 4.0 GHz | | 29, 140 | 11, 164 | 63, 64 | dco, each corner (same runs) | |
| band and fine code of 5.0 GHz | | 19, 130 | 5, 163 | 47, 124 | dco, each corner (same runs) | |
| fine step at 5.0 GHz | | 0.034%/LSB | 0.032%/LSB | 0.035%/LSB | dco, each corner (same runs) | |
| dtc_range | at least 250 ps | 419.5 | 538.6 | 331.2 | dtc, each corner (runs of this revision) | met |
| dtc_step | at most 3 ps | 1.68 | 2.17 | 1.32 | dtc, each corner (same runs) | met |
| DTC runts | none | 0 | 0 | 0 | dtc, each corner (same runs) | met |
| DTC INL after the gain and square-term fit | 0.5 ps (spur budget) | 0.26 | 0.49 | 0.17 | dtc, each corner (same runs) | |
| detector offset (data lag at balance) | | +0.03 ps | -0.74 ps | +0.50 ps | dtc, each corner (same runs) | |
| detector metastability window | | 3.6 ps | 10.0 ps | 0.5 ps | dtc, each corner (same runs) | |
| dtc_range_slow_cold, dtc_step_slow_cold (own rows) | 250 ps, 3 ps | | 725.3, 2.90 | | dtc at slow and -40 C (run of this revision) | met |
| dtc_range_fast_hot_low, dtc_step_fast_hot_low (own rows) | 250 ps, 3 ps | | | 236.7, 0.96 | dtc at fast, 125 C and 0.665 V (run of this revision) | range pending |
| dtc_range_fast_passives, dtc_step_fast_passives (own rows) | 250 ps, 3 ps | | | 789.7, 3.15 | dtc at fast with cap_scale and res_scale 1.2 (run of this revision) | step pending |
| power | at most 32 mW | 5.05 | | | power at tt (run of this revision), DCO near 5 GHz, divider near 250 MHz, averaged over 7 reference cycles | met |
| logic_reset | 0 unknown outputs | 0 | | | logic (Icarus, no corners) | met |
| lock_typical, lock | at most 5 ps | -1.303 | -1.125 | -0.725 | loop, settling run of each corner (clean-clone sign-off run of commit 4bb0fcd, wire scale 1) | met |
| lock_max_error (own row, largest error over 64 settled cycles) | at most 10 ps | 2.60 | 3.26 | 2.98 | loop, settling run of each corner (same runs) | met |
| lock_count | 0 cycles | 0 | 0 | 0 | loop, transistor run of each corner (same runs) | met |
| lock_sign | 0 cycles | 0 (7 judged) | 0 (10 judged) | 0 (6 judged) | loop, transistor run of each corner (same runs) | met |
| detector error in the transistor run | | -3.06 to +4.03 ps | -3.19 to +21.81 ps | -2.98 to +2.91 ps | loop, transistor run of each corner (same runs) | |
| divider_ratio, divider_release, counter_increments (own rows) | 0, 0.5 DCO periods, 0 | 0, 0.29, 0 | 0, 0.48, 0 | 0, 0.17, 0 | blocks, each corner (runs of this revision) | met |
| bandwidth | 3.5 to 6.5 MHz | 7.089 | 6.953 | 7.036 | model, each corner (model runs of this revision, L(z) from schematic parameters; the figure is the evaluated case nearest or farthest past a limit) | pending |
| bandwidth, lowest and highest case | | 3.137 to 7.089 | 3.093 to 6.953 | 3.235 to 7.036 | model, each corner (same runs) | |
| phase_margin | at least 50 deg | 55.58 | 55.28 | 56.22 | model, each corner (same runs) | met |
| closed-loop model at 18.25, mean of the last 32 compares | | -0.101 ps | -0.766 ps | +0.494 ps | model, each corner (same runs; the model's deck, not a row) | |
| cold_lock | at most 3000 ns | 1656.8 | 1701.4 | 1724.4 | model, each corner (runs of this revision), worst of 27 cold starts at N.f = 16.0, 18.25 and 20.0, with the bias's settling from power-up (schematic) added | met |
| model_phase_step, model_freq_step, relock, jitter, spur, strike, mismatch, logic bench and flow rows | | not built | | | | pending |

The closed loop runs in the two-run form that the specification allows, because the whole analog top costs 7 to 13 CPU-s a simulated nanosecond at tt and a settling run from -30 ps would take hours a corner. The loop bench first fits its stand-ins on transistors at the corner: the DTC's delay and LSB (which set the register gain G), and the DCO's frequency at fine codes 112 and 144 with the divider, counter and clock buffer on its tap, at the band that puts 4.5625 GHz farthest from the fine code's major carry. The settling run then has the DCO (Verilog-A, fitted), the divider and the counter as stand-ins and the DTC, detector and bias as transistors, with the RTL acting through d_cosim. It starts from the preset band and fine code with -30 ps at the first compare at N.f = 18.25, runs gears 1 and 2 for 32 cycles each, and ends with 64 settled cycles in tracking. Its last 20 compares give loop.lock_error_ps. The transistor run has every analog block as transistors and the same RTL, started in tracking from the settling run's mean fine code over its last 64 cycles (with its six fraction bits), for ten reference cycles after the first compare. Start runs of that deck hold the preset code until the first compare. Each measures the DCO there and moves the preset, by the fitted step and then by the secant of the last two start runs, until a start run holds the whole code that the preset needs. A one-time step of the reference after the release, set from that start run, puts the first compare at -3 ps. Its counts give loop.count_errors, against the ratios computed from the word, with two carries in the ten cycles. loop.sign_errors counts the decisions against an error over 1 ps, the corrections against their decision (the loop filter's word, read out of the logic, must move as the decision asks, and where the fine code moves the DCO period must move the other way), one for each judged compare short of six, and one for a run whose decisions all have one sign. The start runs and the transistor run use the same step cap, because the ring's frequency moves with it by about 0.03% between 2 and 1.5 ps.

At tt (loop run in the clean-clone sign-off run of commit 4bb0fcd, schematic) the fit chose band 23, where 4.5625 GHz falls at fine code 148.5 with a fine step of 0.034% a code, and the DTC gave 110.8 ps at code 0 and 1.644 ps a code. The settling run gave -1.303 ps over its last 20 compares and at most 2.60 ps over its last 64. In the whole transistor deck the ring ran 0.14% faster than its fit, and start runs at codes 148 and 144 moved the preset to 144.32. The ten transistor cycles counted 18, 18, 19, 18, 18, 18, 19, 18, 18, 18 as the word asks, the error went from -3.06 to +4.03 ps with decisions of both signs, no decision opposed an error over 1 ps, and every correction went the way its decision asked (seven judged compares). At slow (same run) the fit chose band 7 (code 139.1), the settling run gave -1.125 ps and at most 3.26 ps, the ring ran 0.51% faster in the whole deck than its fit, and three start runs moved the preset to 123.84. The counts and corrections were right, but the error climbed about 2.5 ps a cycle, from -3.19 to +21.81 ps, so the ring ran about 0.06% slower than the start runs measured with the code held, which tracking's gains cannot take up in ten cycles. At tt the same drift is about 0.7 ps a cycle. The cause is not isolated. Switching glitches of the fine DAC while the code dithers, which a held code does not have, are a candidate. The settling runs' detectors, fed by the stand-in divider's edges, decided against errors over 1 ps in 31 of 95 judged compares at tt, 11 of 77 at slow and 10 of 86 at fast (settling_sign_errors), and two corrections at slow and two at fast went against their decision (settling_correction_errors); no row reads these. At fast (same run) the fit chose band 53 (code 93.1), the settling run gave -0.725 ps and at most 2.98 ps, start runs at codes 93 and 92 found the ring within 0.016% of its fit (preset 92.70), and the transistor run went from -2.98 to +2.91 ps with decisions of both signs, six judged compares, and every count and correction right. At fast the settling run starts with `chgtol=1e-17 trtol=1` added and the start and transistor runs with a 1.5 ps cap, the sets that ran them through (see the notes on loop bench transistor decks stopping at fast and on the start runs' step cap). The stretch row lock_wire2 (tt, wire scale 2) is run only in the whole sign-off, and gave 1.610 ps, with at most 5.08 ps over the last 64 compares, in the same clean-clone sign-off run (1226 CPU-s).

The blocks, power and bias benches keep each circuit as a plain ngspice deck in the bench's folder (benches/blocks/divider.sp, counter.sp and buffer.sp, benches/power/power.sp, benches/bias/noise.sp and startup.sp). Such a deck holds the block under test, its loads, supplies, kit drivers and tie cells and the solver options that stay the same between attempts, and includes the project's levels (spice/) and the folder's common parts (tap.sp, loads.sp) by paths relative to itself. The bench's Python writes only what changes between runs (the corner's header, clock and PWL sources, codes and the analysis) into a run deck in the run folder, which includes the circuit deck, and measures the results. A run deck can be rerun by hand with `SPICE_USERINIT_DIR=RUN/spice ngspice -b DECK.sp`, RUN being the folder given to `--out`, whose spice/.spiceinit loads bsimcmg.osdi. The run deck holds absolute paths, so it runs from any folder. Source text that several benches write (PWL levels, clocks, supply ramps, code bits through kit buffers and tie cells) comes from mayvane/stimulus.py, and the edge measurements (crossings, cycle counts, pulse widths, duty cycle, transition times and full logic transitions with runts) are in mayvane/waveform.py.

The blocks bench (`make bench-blocks`) checks the divider, the DCO counter and the output buffer, and gave at every corner: no ratio error over ratios 16 to 21 with p changing on the reference's falling edge, the first divider edge after a release within 0.5 DCO periods of the compare edge, divider pulses of at least 1.59 ns, no counter error over three reference edges at 5 GHz and at the top frequency (blocks runs of this revision at each corner), and a buffer duty cycle of 50.3 to 51.2% into 50 fF (blocks, each corner).

The bias bench (`make bench-bias`) checks the noise and start-up of the bias with its real loads: the ring's fine diode, the fine DAC at code 128 and the DTC's diode. Two .noise runs give the density of the current of i_fine and of the DAC's output, and each jitter figure is that noise carried to the DCO with d ln f / d ln i_fine = 0.39 (a fixed input, not measured by the bench), shaped by the error transfer 1 / (1 + L(z)) of the linearised bang-bang loop (sigma_t 2.2 ps, Kp K_DCO / f = 5e-5, Ki = Kp / 32, a delay of 2 reference cycles at 250 MHz, crossover near 3 MHz), and integrated from 10 kHz to 100 MHz. A transient from en rising, with the supply already up, gives each current's settling time to within 1%, counted from en's midpoint. At fast the operating point with en low converges only with the KLU solver, which is tried after the two default-solver sets and gives the same settling times at tt and slow. No specification row reads these figures. Its run decks are noise_vfine.sp, noise_vdac.sp and startup.sp.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| i_fine | 1.753 mA | 1.102 mA | 2.726 mA | bias, each corner (this revision, schematic) |
| i_fine noise at 1 kHz | 0.572 nA/rtHz | 0.380 nA/rtHz | 0.809 nA/rtHz | same runs |
| i_fine noise, white (100 MHz) | 13.4 pA/rtHz | 11.9 pA/rtHz | 14.6 pA/rtHz | same runs |
| jitter from i_fine, 10 kHz to 100 MHz after the loop | 0.48 ps | 0.61 ps | 0.37 ps | same runs |
| DAC output at code 128 | 0.231 mA | 0.150 mA | 0.358 mA | same runs |
| DAC output noise at 1 kHz, code 128 | 0.612 nA/rtHz | 0.411 nA/rtHz | 0.858 nA/rtHz | same runs |
| jitter from the DAC output at code 128, weighed against i_fine | 0.56 ps | 0.71 ps | 0.45 ps | same runs |
| i_fine settling to 1% after en | 0.15 ns | 0.50 ns | 0.05 ns | same runs |
| i_unit settling to 1% after en | 1.55 ns | 2.22 ns | 1.13 ns | same runs |
| i_dtc settling to 1% after en | 0.18 ns | 0.17 ns | 0.13 ns | same runs |

The first i_fine chain, run through the same bench at tt, gave 4.64 nA/rtHz at 1 kHz, 101 pA/rtHz white and 3.79 ps. The DAC's noise comes from the i_unit chain (the 4-fin replica, its diode and the minimum-length i_unit mirror), which is unchanged and now sets more jitter than i_fine at code 128 (0.56 against 0.48 ps at tt), and about twice the noise current at code 255.

The DTC captures its code on its own output edge through a latch in each bit whose keeper is cut while the capture pulse is high, so every bit takes its code at every corner and crossing run, including slow at -40 C, where the earlier ratioed latch lost bits 4 to 7. An 80 fF base capacitor on the ramp keeps the first codes' steps even, and the INL after the gain and square-term fit is 0.17 to 0.49 ps in every dtc run of this revision. The tail current still follows the resistor reference, so the LSB follows R times C: the range at fast, 125 C and 0.665 V (236.7 ps) and the largest step at fast with both passives 20% high (3.15 ps) miss, and the tail's jitter at code 255 is 2.91 ps rms at tt (dtc_noise deck, an upper bound). These stand in signoff/pending. The dtc bench hangs the divider's release cell on the DTC output and sweeps the data lag at code 0 through the detector's balance, which gives the offset and the metastability window in the table above.

The fine DAC steers each unit through its own switch fin, so every switch that feeds the output runs at the same current density and every unit source steered there sits at the same drain voltage. The major carries' systematic DNL is within 0.005 LSB at each corner, where it was -0.16 to -0.33 LSB with the switches at unequal current densities. The dco bench prints the DNL of each major carry from the DAC's current into the fine cell at codes on both sides of the carry, and the Fine DAC document lists them by corner (section Carries). The dco bench loads the tap with the divider, the DCO counter and the clock buffer into 50 fF, as pll_analog wires them. Against the three BUFx2 that it carried before, no band's frequency moved by more than 0.21%, the fine share by more than 0.16 points or the fine step at 5.0 GHz by more than 1.8%, and the bench's CPU time grew 3.9 to 6.9 times (note: Operating point of the DCO bench with the real tap loads).

doc/plots holds three plots generated by the benches and copied from their tt runs in the clean-clone sign-off run of commit 4bb0fcd: dco_tuning.png, written by the dco bench (benches/dco, schematic), lock_transient.png, written by the loop bench (benches/loop, schematic) from its settling and transistor runs, and model_cold_lock.png, the model bench's slowest cold start at tt (benches/model, model).

## Running

| Command | What it does |
|---|---|
| `make` | builds the RTL for co-simulation (Icarus) and the Verilog-A model (OpenVAF), then runs the loop bench at the typical corner, which prints its figures and writes lock_transient.png into its run folder. It exits non-zero until the loop bench's model comparison rows (model_phase_step, model_freq_step) are built: `signoff sim` judges every row of the bench, reads no pending list, and the bench does not print those two figures yet (it also exits non-zero when another loop row at tt is unmet or a run fails). Until then read its `row ...` lines for the other loop rows |
| `make test` | pytest for the measurement code, the RTL tests and the latch check through Yosys, then `signoff run signoff/mayvane.toml`, whole |
| `make bench-NAME` | one bench (dco, dtc, bias, blocks, power, loop, model) at the typical corner |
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

Every figure below is from one run, the sign-off in the clean-clone CI run of commit 4bb0fcd, with the stock ngspice (FARM_NGSPICE=0), one thread a run, on an eight-core machine that also carried up to four other simulations during that run, so the figures are somewhat higher than on an idle machine. The dco, loop and model benches print their own ngspice CPU time. For the others the figure is the sum of ngspice's analysis times over the run's decks, which leaves out parsing and any attempt that a bench repeated. The bias bench has no row, so the sign-off does not run it, and its figure is from the bias run at tt of this revision. signoff runs benches side by side, so the wall time of a whole run is set by its longest bench and the machine's cores.

| Bench | tt | slow | fast |
|---|---|---|---|
| dco (start-up, carries, 64 bands at two codes, code searches, divider, counter and clock buffer on the tap), wire scale 1 | 674 s | 946 s | 1046 s |
| dtc (277 reference cycles and the detector sweep) | 1256 s | 1062 s | 1436 s |
| blocks | 71 s | 66 s | 87 s |
| bias | 2.2 s | | |
| power (tuning and 40 ns of the whole analog top) | 774 s | | |
| loop (fits, settling run of 565 ns, start runs and ten transistor cycles) | 1526 s | 1512 s | 2431 s |
| model (DCO band table and fits, DTC, detector, bias from power-up, tracking run, 27 cold starts of 3.3 us) | 1029 s | 1147 s | 1906 s |
| logic | under 5 s | | |

That CI run took 63.4 minutes elapsed and 373 CPU minutes, with the other simulations on the machine, and ended SIGNOFF OPEN with every failing item in signoff/pending. The run is over the 30 minutes that CI aims at, and well inside its 120. The fast loop bench and the loop's wire-scale-2 run at tt, which the sign-off starts after the others, set the wall time of a whole run. .ci/run prints its own CPU and elapsed time at the end.

## Ports

pll_analog (spice/pll_analog.sp), the analog top. Buses are listed MSB first in the subcircuit's port list.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| ref | input | 1 | 250 MHz reference, into the DTC and the DCO counter's retiming |
| en | input | 1 | bias enable, high on (the benches tie it high) |
| band5..band0 | input | 6 | DCO band, the capacitor banks of the ring: band 0 is the fastest, band 63 the slowest |
| fine7..fine0 | input | 8 | DCO fine code, through the fine DAC into the current-starved fine cell: a higher code runs faster |
| p3..p0 | input | 4 | divider ratio minus 16 |
| div_rst | input | 1 | high holds the divider in reset; it is released on the first rising DTC output edge after div_rst falls |
| code7..code0 | input | 8 | DTC code; the delay grows with it, about 1.65 ps a code at tt |
| clk_out | output | 1 | the DCO tap through the output buffer, into the converter's 50 fF clock load |
| bbpd, bbpd_b | output | 1 each | the SAFF's decision and its complement, taken on the DTC output edge: 1 when the divider edge came first (DCO fast) |
| count5..count0 | output | 6 | DCO counter: half the DCO cycles modulo 64, binary, sampled on the rising edge of ref_rt |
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
| dtc_gain | input | 8 | G, the DCO period in DTC codes, which scales the DTC code round(G (1 - r)) |
| preset_band | input | 6 | band loaded while presetting |
| preset_fine | input | 8 | fine code loaded while presetting, and the integrator's whole part |
| preset_fraction | input | 6 | the integrator's six bits below the fine code at the preset |
| preset_length | input | 8 | reference cycles of presetting before the divider's release (0 counts as 1) |
| track_gain | input | 8 | gains of gear 3 (tracking) on the preset path: Kp of track_gain x 2^-6 and Ki of track_gain x 2^-11 fine codes a decision; the cold start uses found_gain |
| first_gear | input | 2 | gear at the release: 0 to 2 are the cold-start gears, 3 is tracking |
| gear_length | input | 8 | reference cycles in each gear below 3 on the preset path's first start, at least 16 |
| reg_write | input | 1 | register write, taken on the rising edge of clk |
| reg_address | input | 3 | register address (map in doc/logic.rst) |
| reg_write_data | input | 16 | data written |
| reg_read_data | output | 16 | the register addressed on the previous rising edge (0 from reset) |
| band | output | 6 | DCO band: 63 (slowest) from reset, then each band the search tries and the one it keeps (cold start) or preset_band (preset path), or the override band |
| fine | output | 8 | DCO fine code: the filter's output, with first-order dither of the six bits below it, or the override code |
| p | output | 4 | divider ratio minus 16, from the first-order modulator |
| dtc_code | output | 8 | DTC code round(G (1 - r)), r the modulator's residue; with n_frac = 0 it keeps its value (0 from reset); or the override code |
| div_rst | output | 1 | divider reset: high from reset through presetting, low from the release |
| gear | output | 2 | the loop filter's gear, 3 in tracking |
| locked | output | 1 | lock declared in tracking, low from reset and from every loss or restart |
| found_band | output | 6 | band kept by the last search, held apart from band (63 from reset) |
| found_gain | output | 8 | tracking gain measured by the cold start, in the units of track_gain (0 from reset) |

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
