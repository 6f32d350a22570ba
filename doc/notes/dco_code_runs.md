# Codes of 4.0, 4.5 and 5.0 GHz from the band table

The dco bench used to find each target's codes in three or four single-code runs: a guess linear in the period between the band table's codes 0 and 255, a code 16 away for the step, the corrected code and sometimes a second correction. That took nine or ten runs at each corner at wire scale 1, 126 s of analysis at tt, 110 s at slow and 172 s at fast (t_dco_tt_1, t_dco_slow_1 and t_dco_fast_1b).

## Shape of the fine curve

Against the band's frequencies at codes 0 and 255 from the table, 81 single-code runs of the dco and model benches (t_dco_C_1 and t_model_C at each corner, schematic) lie above the straight line in frequency through codes 32 to 224. The offset, as a fraction of the band's span, is 0.014 to 0.050 at tt, 0.050 to 0.088 at slow and 0.008 to 0.029 at fast, and it differs from band to band at one corner by up to 0.02, about five codes. A guess linear in the period lies further off, up to 23 codes (slow, 5.0 GHz, code 80 against 57). Over the 26 to 41 codes of each target's runs, the local step was 0.96 to 1.05 times the band's mean step (f(255) - f(0)) / 255, and 1.12 times at tt, 5.0 GHz.

## Prediction and one correction

Each code is now predicted on the straight line less a bend, 0.04 of the span for the first target and the mean of the bends that the earlier targets' runs measured for the later ones (`tuning.find_codes`, `tuning.BEND`). When the run misses the target by more than the band's mean step, the code is moved once by that step and run again, and the run nearer the target is kept. A code still more than a mean step off after its two runs fails the bench, so the tolerance of the earlier search holds. The printed fine step is now the band's mean step at the frequency found, since no run is spent on a local step. At tt, 5.0 GHz, it reads 0.0362% per LSB, where the step measured 16 codes apart read 0.0405%.

| Corner (wire scale 1) | Runs | 4.0 GHz | 4.5 GHz | 5.0 GHz | Measured bends |
|---|---|---|---|---|---|
| tt | 4 | band 28, code 117, 4.0009 GHz | band 23, code 140, 4.4995 GHz | band 18, code 92, 5.0003 GHz | 0.042, 0.024, 0.034 |
| slow | 6 | band 10, code 86, 4.0006 GHz | band 7, code 96, 4.4994 GHz | band 4, code 58, 5.0007 GHz | 0.049, 0.068, 0.069 |
| fast | 4 | band 63, code 115, 3.9995 GHz | band 53, code 105, 4.5002 GHz | band 46, code 134, 4.9997 GHz | 0.020, 0.020, 0.018 |

The codes are those of the earlier search within two codes, except 4.5 GHz at fast, which now falls in band 53 rather than 54 after the table's step changed (note: Time steps of the band table).

Runs: dco bench s4_dco_tt_1, s4_dco_slow_1 and s4_dco_fast_1 (schematic); the earlier runs above and the model bench runs for the shape (schematic).
