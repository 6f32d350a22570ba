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
| lock_typical, lock | at most 5 ps | not run on transistors | | | loop | pending |
| lock_count, lock_sign | 0 cycles | not run on transistors | | | loop | pending |
| strike, mismatch, model, logic bench and flow rows | | not built | | | | pending |

The loop bench closes the loop through the co-simulated RTL (d_cosim with Icarus) on behavioural stand-ins for every analog block (model/standins.sp and the Verilog-A DCO). From preset codes and -30 ps of phase error at N.f = 18.25 it settles within 5 ps after about 590 ns, with a mean detector error of 0.18 ps over the last 20 reference cycles and no count or sign error (model, loop bench at tt, printed as standin_lock_error_ps). Those figures come from the stand-ins, so the loop rows stay pending until the loop runs on transistors.

The blocks bench (`make bench-blocks`, outside the sign-off run because no specification row reads its figures) checks the divider, the DCO counter and the output buffer, and gave at every corner: no ratio error over ratios 16 to 21 with p changing on the reference's falling edge, the first divider edge after a release within 0.5 DCO periods of the compare edge, divider pulses of at least 1.59 ns, no counter error, and a buffer duty cycle of 50.3 to 51.2% into 50 fF (blocks, each corner).

## Running

| Command | What it does |
|---|---|
| `make` | builds the RTL for co-simulation (Icarus) and the Verilog-A model (OpenVAF), then runs the loop bench at the typical corner and prints its figures |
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
| Yosys with read_slang | synthesis check of the RTL |
| signoff | the project's sign-off |
| Python 3.11 | numpy, scipy, matplotlib and pytest; .ci/run installs the last three |

## CPU time

Measured with the stock ngspice (FARM_NGSPICE=0), one thread a run. signoff runs benches side by side, so the wall time of a whole run is set by its longest bench and the machine's cores.

| Bench | tt | slow | fast | Source |
|---|---|---|---|---|
| dtc (277 reference cycles) | 1135 s | 990 s | 1264 s | dtc runs of each corner |
| blocks | 140 s | 116 s | 171 s | blocks runs of each corner |
| power (tuning and 40 ns of the whole analog top) | 600 s | | | power run at tt |
| loop (stand-ins, two words) | about 240 s | | | loop run at tt, faster ngspice build |
| logic | under 5 s | | | logic run |

The whole of .ci/run on a clean clone of the previous revision took 28.0 minutes elapsed and 145 CPU minutes on eight cores, most of it in the three dtc runs and the six dco runs, which were not timed one by one. .ci/run prints its own CPU and elapsed time at the end.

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
