# Integrator rail never reached at the tracking Ki

The rail flag first compared the whole 24-bit integrator with 0 and with its top. In a slow drift of the ring (1e-6 a cycle from a lock near fine code 247), the loop's output reached code 255 through the proportional term while the integrator was still a fraction of a code below its top. At the tracking Ki of 1/256 LSB a cycle the last fraction takes hundreds of cycles to fill, so the 16-cycle rail rule never fired. A run of 32 slow decisions was declared as an ordinary loss, the warm test passed the exhausted band, and the loop stayed at code 255 without lock, with loss detection disarmed.

The rail flag now looks at the integrator's whole code (0 or 255), and a loss of any kind while that flag is set is taken as a rail loss, which reruns the full search. The same drift now ends in a rail loss, a search that keeps band 28 and lock at fine code 108.

Runs: tb_lock with a drift of -1e-6 a reference cycle from edge 300 (Icarus, behavioural DCO), before and after the change, kept as a case of tests/test_rtl_lock.py.
