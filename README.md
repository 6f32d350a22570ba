# Mayvane

Mayvane is a 4.0 to 5.0 GHz fractional-N sampling-clock synthesizer for a radiation-tolerant data converter, designed at transistor level on ASAP7 (0.7 V FinFETs, predictive models). A 250 MHz reference is multiplied by N.f = 16.0 to 20.0. A bang-bang sense-amplifier flip-flop compares the divider output with the reference delayed by an 8-bit DTC, a proportional-integral filter in SystemVerilog drives a five-stage ring DCO, and a first-order modulator sets the divider ratio and the DTC code round(G (1 - r)) that cancels the fractional error.

The ring follows the harmonic-window rule for single-event transients. Its current-starved fine cell carries more than 36% of the loop delay at every band, fine code and corner, so a disturbance short enough to circulate as a third harmonic is swallowed by that stage. The fine cell's current is mirrored from a replica of a band-stage inverter, so its share tracks the band stages over process, supply, temperature and the passives' spread.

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
| f_low | at most 4.0 GHz | 2.230 | 1.352 | 3.870 | dco, each corner (sign-off run of commit 7a5d21e) | met |
| f_high | at least 5.0 GHz | 9.638 | 6.511 | 14.20 | dco, each corner (same run) | met |
| band_overlap | at least 25% | 72.7 | 50.0 | 84.7 | dco, each corner (same run) | met |
| fine_share | at least 36% | 42.2 | 41.7 | 42.6 | dco, each corner (same run) | met |
| band and fine code of 4.0 GHz | | 29, 143 | 11, 114 | 63, 83 | dco, each corner (same run) | |
| band and fine code of 5.0 GHz | | 19, 134 | 5, 114 | 47, 140 | dco, each corner (same run) | |
| fine step at 5.0 GHz | | 0.035%/LSB | 0.033%/LSB | 0.036%/LSB | dco, each corner (same run) | |
| dtc_range | at least 250 ps | 421.5 | 541.9 | 332.0 | dtc, each corner | met |
| dtc_step | at most 3 ps | 1.71 | 2.22 | 1.33 | dtc, each corner | met |
| DTC runts | none | 0 | 0 | 0 | dtc, each corner | met |
| power | at most 32 mW | 5.10 | | | power at tt, DCO at 4.99 GHz, divider at 249.6 MHz, averaged over 7 reference cycles | met |
| logic_reset | 0 unknown outputs | 0 | | | logic (Icarus, no corners) | met |
| lock_typical, lock | at most 5 ps | -0.53 | -1.38 | -0.82 | loop, settling run of each corner (this revision; at fast the settling run took its fallback options, see below) | met |
| max_error_ps (largest error over 64 settled cycles) | 10 (own goal) | 4.35 | 2.55 | 2.27 | loop, settling run of each corner | |
| lock_count | 0 cycles | 0 | 0 | 0 | loop, transistor run of each corner | met |
| lock_sign | 0 cycles | 0 | 0 | 0 | loop, transistor run of each corner | met |
| detector error in the transistor run | | -2.95 to +4.66 ps | -2.83 to +17.50 ps | -8.69 to -20.22 ps | loop, transistor run of each corner | |
| model_phase_step, model_freq_step, strike, mismatch, model, logic bench and flow rows | | not built | | | | pending |

The closed loop runs in the two-run form that the specification allows, because the whole analog top costs 7 to 13 CPU-s a simulated nanosecond at tt and a settling run from -30 ps would take hours a corner. The loop bench first fits its stand-ins on transistors at the corner: the DTC's delay and LSB (which set the register gain G), and the DCO's frequency at fine codes 112 and 144 with the divider, counter and clock buffer on its tap, at the band that puts 4.5625 GHz farthest from the fine code's major carry. The settling run then has the DCO (Verilog-A, fitted), the divider and the counter as stand-ins and the DTC, detector and bias as transistors, with the RTL acting through d_cosim. It starts from the preset band and fine code with -30 ps at the first compare at N.f = 18.25, runs gears 1 and 2 for 32 cycles each, and ends with 64 settled cycles in tracking. Its last 20 compares give loop.lock_error_ps. The transistor run has every analog block as transistors and the same RTL, started in tracking from the settling run's mean fine code over its last 64 cycles (with its six fraction bits), for ten reference cycles after the first compare. Start runs of that deck hold the preset code until the first compare. Each measures the DCO there and moves the preset, by the fitted step and then by the secant of the last two start runs, until a start run holds the whole code that the preset needs. A one-time step of the reference after the release, set from that start run, puts the first compare at -3 ps. Its counts (loop.count_errors, against the ratios computed from the word, with two carries in the ten cycles) and its decisions (loop.sign_errors, against errors over 1 ps) give the other two figures.

At tt (loop bench, this revision, schematic) the fit chose band 22, where 4.5625 GHz falls at fine code 87.3, with a fine step of 0.036% a code, and the DTC gave 75.5 ps at code 0 and 1.652 ps a code (G = 133). The settling run reached -30.1 ps at its first compare, and its mean fine code over the last 64 cycles was 87.31. In the whole transistor deck the ring ran 0.11% faster than its fit, and three start runs (codes 87, 83 and 84) moved the preset to fine 84.22. The ten transistor cycles counted 18, 18, 19, 18, 18, 18, 19, 18, 18, 18 as the word asks, with decisions of both signs and none against an error over 1 ps, and the error stayed between -2.95 and +4.66 ps. At slow the fit chose band 8 (code 212.8) and the start runs moved the preset to 197.40, because the ring ran 0.47% faster in the whole deck than the fit extrapolated from codes 112 and 144. There the ten cycles counted as the word asks and no decision opposed its error, but the error climbed about 2 ps a cycle, from -2.8 to +17.5 ps: with the fine code dithering between 197 and 198 the ring ran about 0.05% slower than the start run measured with 197 held, which tracking's gains cannot take up in ten cycles. The cause was not isolated, and the fine bias filter's settling after each code change is a candidate. The settling runs' detectors, fed by the stand-in divider's edges, decided against errors over 1 ps in 7 of 94 judged compares at tt and 29 of 98 at slow (settling_sign_errors), which no row reads. At fast the fit chose band 54 (code 145.5), the settling run gave -0.82 ps, and start runs at codes 145 and 146 found the ring within 0.031% of its fit (preset 146.32). That corner's settling run stopped with the time step too small under the 2 ps and 1.5 ps caps and ran with `chgtol=1e-17 trtol=1` added, and its transistor run stopped under the 2 ps cap and ran with a 1.5 ps cap, so at fast the bench now starts those two runs with the set that ran them (see the note on loop bench transistor decks stopping at fast). The start run had set the first compare at -3 ps under the 2 ps cap, but the 1.5 ps run gave -8.7 ps there, and the error then fell by about 1.2 ps a cycle to -20.2 ps. Every decision was 1, as each error asks, and every count was right. The fast figures come from these scratch runs. The bench as committed writes exactly those decks at fast, which a run of the bench that took each deck's results from them showed, figure for figure.

The blocks bench (`make bench-blocks`) checks the divider, the DCO counter and the output buffer, and gave at every corner: no ratio error over ratios 16 to 21 with p changing on the reference's falling edge, the first divider edge after a release within 0.5 DCO periods of the compare edge, divider pulses of at least 1.59 ns, no counter error over three reference edges at 5 GHz and at the top frequency (blocks runs of this revision at each corner), and a buffer duty cycle of 50.3 to 51.2% into 50 fF (blocks, each corner).

## Running

| Command | What it does |
|---|---|
| `make` | builds the RTL for co-simulation (Icarus) and the Verilog-A model (OpenVAF), then runs the loop bench at the typical corner, which prints its figures and writes lock_transient.png into its run folder. It exits non-zero until the loop bench's model comparison rows (model_phase_step, model_freq_step) are built: `signoff sim` judges every row of the bench, reads no pending list, and the bench does not print those two figures yet (it also exits non-zero when another loop row at tt is unmet or a run fails). Until then read its `row ...` lines for the other loop rows |
| `make test` | pytest for the measurement code and the RTL tests, then `signoff run signoff/mayvane.toml`, whole |
| `make bench-NAME` | one bench (dco, dtc, blocks, power, loop) at the typical corner |
| `make crossings` | each block's bench at the crossings of the specification's ranges, outside CI |
| `bash .ci/run` | what CI runs: installs the Python packages, checks the tools, then `make test` |

The sign-off command, `signoff`, is a tool the project needs and does not contain. It judges every figure against the locked limits in signoff/mayvane.limits.toml. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row, block and planted fault that is not met or not built yet.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with OSDI | every bench; ASAP7's BSIM-CMG is loaded as bsimcmg.osdi |
| OpenVAF | compiles model/*.va |
| Icarus Verilog 13 | the RTL in co-simulation (d_cosim, simulation="ivlng") and its tests |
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

Measured with the stock ngspice (FARM_NGSPICE=0), one thread a run. signoff runs benches side by side, so the wall time of a whole run is set by its longest bench and the machine's cores.

| Bench | tt | slow | fast | Source |
|---|---|---|---|---|
| dtc (277 reference cycles) | 1135 s | 990 s | 1264 s | dtc runs of each corner |
| blocks | 140 s | 116 s | 171 s | blocks runs of each corner |
| power (tuning and 40 ns of the whole analog top) | 600 s | | | power run at tt |
| loop (fits, settling run of 565 ns, start runs and ten transistor cycles) | about 2300 s | about 2030 s | about 4100 s, the sum of its parts | loop runs of this revision at each corner |
| logic | under 5 s | | | logic run |

The whole of .ci/run on a clean clone of the previous revision took 28.0 minutes elapsed and 145 CPU minutes on eight cores, most of it in the three dtc runs and the six dco runs, which were not timed one by one. The loop bench now adds about 38, 34 and 68 CPU minutes at tt, slow and fast in scratch runs (51 and 45 at tt and slow in a clean-clone sign-off run, where every core was busy), and runs its decks one after another, so the fast loop bench sets the wall time of a whole run. The fast figure is the sum of its parts as timed in scratch runs (fits and start runs at a 2 ps cap, the settling run with the added options, and the transistor run at 1.5 ps). .ci/run prints its own CPU and elapsed time at the end.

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

pll_logic (rtl/pll_logic.sv), the logic top. It takes its settings as ports, since the register block is not built yet.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk | input | 1 | the 250 MHz reference; the sequencer, loop filter and band register move on its rising edge, the modulator on its falling edge |
| rst_n | input | 1 | asynchronous reset, active low |
| bbpd | input | 1 | detector decision from pll_analog, 1 when the divider edge came first (DCO fast) |
| count | input | 6 | DCO counter word from pll_analog; not read yet (the band search and lock detection that use it are not built) |
| n_int | input | 5 | integer part of N.f; the ratio is 16 + n_int[3:0] when n_int[4] is set, and words below 16 are taken as 16 |
| n_frac | input | 16 | fractional part of N.f, in units of 2^-16 |
| dtc_gain | input | 8 | G, the DCO period in DTC codes, which scales the DTC code round(G (1 - r)) |
| preset_band | input | 6 | band loaded while presetting |
| preset_fine | input | 8 | fine code loaded while presetting, and the integrator's whole part |
| preset_fraction | input | 6 | the integrator's six bits below the fine code at the preset |
| preset_length | input | 8 | reference cycles of presetting before the divider's release (0 counts as 1) |
| track_gain | input | 8 | gains of gear 3 (tracking): Kp of track_gain x 2^-6 and Ki of track_gain x 2^-11 fine codes a decision |
| first_gear | input | 2 | gear at the release: 0 to 2 are the cold-start gears, 3 is tracking |
| gear_length | input | 8 | reference cycles in each gear below 3, at least 16 |
| band | output | 6 | DCO band: 63 (slowest) from reset, preset_band from the preset on |
| fine | output | 8 | DCO fine code: the filter's output, with first-order dither of the six bits below it |
| p | output | 4 | divider ratio minus 16, from the first-order modulator |
| dtc_code | output | 8 | DTC code round(G (1 - r)), r the modulator's residue; with n_frac = 0 it keeps its value (0 from reset) |
| div_rst | output | 1 | divider reset: high from reset through presetting, low from the release |
| gear | output | 2 | the loop filter's gear, 3 in tracking |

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
| doc/ | design review table, the rules for logic not built yet, design notes, plots |
