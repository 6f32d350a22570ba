# DTC steps compressed at low codes

In the first full sweep the ramp node carried only its wire, device and off-switch capacitance (about 5 fF), so the ramp at code 0 lasted about 5 ps, less than the driver's own turn-on edge. The bank switches also had one fin per 2 fF, an on-resistance time constant of 11 ps, comparable to the short ramps. The first steps were 0.6 to 1.2 ps against a mean of 1.74 ps, the carries into bits 4 and 5 gave the largest steps (2.08 and 1.98 ps) and the end-point INL was 6.3 ps. Scaled by 1.45 for the slow corner, the worst step would have been near the 3 ps limit.

A fixed 40 fF capacitor on the ramp node keeps the code 0 ramp well past the driver edge, and the switches now have two fins per 2 fF (5.5 ps in every bit, so the binary weights still match). The first steps are 1.54 ps and the carries 1.64 to 1.71 ps at tt. Code 0 moved from 34 ps to 72 ps.

Runs: full bench at tt on the first version; codes 0 to 17 and the carries at 32, 64, 128 and 255, with and without the doubled switches, at tt (scratch, schematic).
