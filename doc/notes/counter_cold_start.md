# Cold start of the counter deck

The dco_counter has no reset, and its first deck started from an operating point. At the fast corner the operating point failed (gmin and source stepping both failed), and the divider deck failed the same way. Starting every deck from zero volts with `uic` and a 0.1 ns supply ramp fixed the divider, whose reset sets its state, but not the counter. The ramp left the held output of stage 6 at 0.38 V for 1.6 ns, and with its clock at mid-rail stage 7 oscillated with a period of about 70 ps, which toggled count5 once too often (words 9, 61, 17 against a true 9, 29, 49) at 10 GHz. The ringing also tripled the counter's supply power in that run.

The counter deck now starts at full supply with `.ic` on every stage's output, stage 1 and precharged node, which is count zero with all clocks low. In the chip the same ringing can only follow power-up, and it stops at the first clock of the stage, within 64 tap periods. Runs: blocks bench counter decks at fast (10 GHz), schematic, with stages 5 to 7 probed.
