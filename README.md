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

RESULTS_TABLE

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

CPU_TABLE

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
| doc/ | datasheet, design review table, design notes, plots |
