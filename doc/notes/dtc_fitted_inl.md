# DTC INL after the loop's fit was set by the first codes

The loop calibrates the DTC's gain and a square term of its code, so the INL that reaches the spur is what is left after a least-squares fit of offset, gain and square (the bench prints it as fit_inl_ps, next to the end-point inl_ps). With the clocked register and the earlier 40 fF ramp capacitor this was 0.728 ps at tt, 0.787 ps at slow, 0.551 ps at fast and 0.665 V, and 0.462 ps at slow and -40 C, against 0.5 ps.

The residue is largest at code 0 at every corner. The first steps are short (1.546, 1.578 and 1.578 ps at tt, against a mean of 1.653 ps) and reach the mean only after about 15 codes, which a square term cannot follow. The bank weights are not the cause, because a fit of one weight per bit gives weights within 0.3% of binary and leaves the same residue. The steps then fall slowly toward the top codes (1.628 ps at the carry into code 192), which the square term takes out.

A second driver that steers the tail current to vdd while the reference is low, so the tail node never collapses between edges, raised the first step only from 1.546 to 1.585 ps at tt, so a tail that has to start up is not the main cause, and that change was not kept. The short ramps of the first codes overlapping the driver and restoring edges are the cause, as in the earlier low-code note. Cbase is now 80 fF instead of 40 fF, and the fitted INL of the whole bench fell to 0.256 ps at tt, 0.251 ps at slow and -40 C, 0.314 ps at tt with cap_scale at 1.2, 0.173 ps at fast and 0.254 ps at fast and 125 C. At tt the first steps became 1.629, 1.628 and 1.637 ps against a mean of 1.645 ps, and the range stayed at 419.5 ps while code 0 moved from 72.8 to 108.2 ps. At slow and -40 C the steps over codes 0 to 3, 15 to 16 and 31 to 32 were 2.86 to 2.90 ps, so the largest step there fell as well.

Runs: the whole dtc bench with the 40 fF capacitor at tt, at fast and 0.665 V, at slow and at slow and -40 C (build/h/tt_base40, build/h/fast_low_base40, build/h/slow_base40, build/h/slow_cold_base40), codes 0 to 8, 12, 16, 20, 24, 32, 64, 128 and 255 with the steering driver and with the 80 fF capacitor at tt, and a shorter list with the 80 fF capacitor at slow and -40 C (scratch, schematic). The whole-bench runs with 80 fF are build/h/tt, build/h/slow_cold, build/h/cap_high, build/h/fast and build/h/fast_hot (schematic).
