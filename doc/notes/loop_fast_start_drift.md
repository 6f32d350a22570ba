# Fast settling start drifting off the DTC's settled state

At fast the settling start run failed its start check: the DTC's reference sat 78, 40 and 276 uV from its settled state (amp, diode and sense nodes) by the fourth reference edge, against 50, 50 and 150 uV. The settled state comes from settle runs of the DTC deck under the fast corner's first set (2 ps cap), while the start run ran under the 7 ps cap with `chgtol=1e-16` and the truncation tolerance raised to 2. The same start deck, with its preset unchanged, stayed within 17, 9 and 53 uV at the 2 ps cap and within 10, 5 and 70 uV at the 5 ps cap with the plain truncation tolerance, so the drift came from the solver's looser step control and not from the preset.

The fast settling start run now takes the settling run's own sets (5 ps, then 3 ps), so both runs integrate the reference alike. The 7 ps set and the raised truncation tolerance were used by no other run and were removed.

Runs: loop bench at fast (d_fast, schematic, 590.6 CPU-s to the failure), the start deck of that run at 2 and 5 ps (scratch, schematic), and e_fast with the change.
