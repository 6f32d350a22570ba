# Ratio and DTC code one compare apart on the transistor divider

The modulator wrote a step's ratio (p) and its DTC code on the same falling reference edge. The transistor divider reads p late in the interval in which it is written (on the blocks bench at 5 GHz, p set 1.2 ns or more before the interval ends takes effect there, 0.9 ns gives a mixed count), while the DTC captures a code on its next output edge and uses it for the compare after that. On transistors the code therefore corrected the compare after the one whose ratio it belonged to, which leaves about 219 ps on every fourth compare at 18.25. The first stand-in divider read p at the start of an interval, one interval later than the transistor divider, so the stand-in loop paired them correctly and hid the fault.

The modulator now holds each step's ratio in p_next for one cycle before it reaches p, so a step's code is in the DTC register one compare before the divider reads that step's ratio. The stand-in divider reads p where its upper count run ends, p + 2.5 input periods before its output edge, late in the interval that p sets. The modulator test checks that p shows the ratio of the step whose code came one falling edge earlier, and the previous modulator fails it at the carry steps (ratio 17 one step early at 16.25).

A first version of the new stand-in divider counted down to 2, added p and went on counting down, so a count of 2 plus p of 2 came back to 2 and the divider never gave an output edge. Its upper run now counts from 47 to 34, so the read happens once an interval.

Runs: tests/test_rtl_modulator.py on both modulators (Icarus); the stand-in divider alone with p changed mid-run (scratch deck, 4.5 GHz input); the settling run of the loop bench at tt.
