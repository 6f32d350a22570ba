# Inverter replica with input tied to output did not track at slow

The first bias mirrored i_fine from a band-stage inverter at 1/16 scale with its input tied to its output. Its current fell to 0.81 of the tt value at slow and rose to 1.42 at fast, while the ring needed about 0.62 and 1.63 to keep the same share, because the fine cell's own delay slows less than the band stages at the slow corner. The share at band 0, code 255 fell to 38.0% at slow (limit 36%). Other inverter ratios (P:N of 2:1, 1:2, 40 nm length, a stacked replica) all stayed between 0.81 and 0.84.

The replica is now the pull-up of a band stage (a PMOS at 1/80 of a band inverter's, gate on) into an NMOS diode. Its current is 0.64 of tt at slow and 1.55 at fast, and the slow share at band 0, code 255 rose to 41.7%.

Runs: replica variants by `.op` at tt, slow and fast; bias, DAC and ring at bands 0, 32 and 63, codes 0 and 255 (scratch, schematic).
