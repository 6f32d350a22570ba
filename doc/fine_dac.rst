Fine DAC
========

The fine DAC sets the current of the ring's fine cell. Its output adds to i_fine from the bias in the ring's fine diode, whose voltage starves the fine cell, so a higher code runs the ring faster. It is an 8-bit binary current-steering DAC whose PMOS unit sources are mirrored from i_unit, the bias's replica-referenced unit current, so the LSB tracks the fine cell's base current and the fine step per code holds over the corners. Eight unit cells of one LSB each, thermometer coded, add to the binary code's current. In lock the loop filter holds the binary code still and drives its proportional term and dither through the cells, so the loop gain is the step of one cell and no carry of the binary code sets it.

A fine code c means the binary code c with four cells on. Every deck that sets only the binary code holds the cells there, and the DCO sees the binary code plus the cells on beyond four.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Port
     - Direction
     - Meaning
   * - fine7..fine0
     - input
     - binary fine code, fine0 the LSB
   * - unary7..unary0
     - input
     - unit cells, thermometer coded from unary0 (a high input steers its cell to i_out)
   * - i_unit
     - input
     - unit reference current from the bias, into the 450-unit reference diode
   * - i_out
     - output
     - DAC current into the ring's fine diode (net i_fine)
   * - vdd, vss
     - supply
     - supply and ground

Units and switches
------------------

A unit is a stack of eight PMOS gates of 20 nm and 100 fins, the kit's one gate length, in weak inversion at about 1.8 uA (tt). Bit k has 2^k units on one source node and a steering pair of 2^k fins on each side, one to i_out gated by the bit's complement and one to vss gated by the bit. Every unit stays on and is only steered, so a carry leaves the mirror's gate line still. The inverter of each bit drives its pair at a fan-out near 16 (8 fins in bit 7, 4 in bit 6, 2 in the others).

The switch to i_out works in triode, so a unit's drain sits at the fine diode's voltage plus that switch's drop. With one switch fin a unit in every bit the drop is the same in every bit, so every unit steered to i_out sits at one drain voltage and gives the same current. A unit steered to vss sits lower, which affects the settling of a carry but not its final value.

.. list-table::
   :header-rows: 1
   :widths: 16 16 34 34

   * - Code
     - i_fine
     - source node of a unit steered to i_out
     - source node of a unit steered to vss
   * - 0
     - 0.3451 V
     -
     - 0.2954 V (bits 0, 6 and 7)
   * - 127
     - 0.3540 V
     - 0.3869 V (bits 0 to 6)
     - 0.2954 V (bit 7)
   * - 128
     - 0.3541 V
     - 0.3869 V (bit 7)
     - 0.2954 V (bits 0 to 6)
   * - 255
     - 0.3626 V
     - 0.3938 V (bits 0, 6 and 7, within 0.1 mV)
     -

These are the last 1 ns averages of the dco bench's carries deck from the tt run of commit 466b3cd, rerun with the unit nodes of bits 0, 6 and 7 saved (schematic). The reference diode is 450 units of the same stack. It takes the bias sink's 0.80 mA at tt (0.52 mA at slow, 1.23 mA at fast), near the DAC's full scale, so that a 1 pC strike on the gate line is taken up within about 2 ns, and the count keeps the full scale at 0.46 mA (tt) as before. The line carries the gate area of 713 units with the unit cells and settles within 1.3 ns of en at tt (bias runs before the cells were added).

The gate area of a unit is that of 800 minimum devices, so sigma(vth) is 0.71 mV. At a gm/id of 33 /V (tt) this is 2.3% of a unit, and at the carry from 127 to 128, where the 128 units of bit 7 replace the 127 of bits 0 to 6, the random DNL is 0.37 LSB (one sigma). In weak inversion the mismatch falls with the gate area, so a short stack of many fins matches as well as a long narrow one: in strong inversion a stack of 3-fin gates would need 16 to 24 of them for the same DNL, two to three times the instances of the DAC. At fast and -40 C the unit's gm/id rises to about 42 /V and the DNL to about 0.48 LSB.

Carries
-------

The dco bench measures the major carries from the DAC's current into the ring's fine diode. The bias is replaced by the i_fine and i_unit that the bench measures after start-up, the ring's supply is held at 0 V so that nothing oscillates, and each code is held for 8 ns, of which the last 1 ns is averaged over time. Gear integration keeps the metered current from ringing, and the step follows the truncation error up to 100 ps, since no edge is timed. The binary codes are held with four unit cells on. The LSB is the mean step from code 0 to code 255, and the DNL of carry c is the step from c - 1 to c in LSB, less one. A code whose last two 1 ns averages differ by more than 0.02 LSB fails the run. The project's row fine_dac_carry holds the worst carry within 0.1 LSB.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (dco runs dco_tt, dco_slow and dco_fast of this revision, wire scale 1, schematic)
     - tt
     - slow
     - fast
   * - DNL of 31 to 32 (LSB)
     - +0.0010
     - +0.0011
     - +0.0010
   * - DNL of 63 to 64
     - -0.0004
     - +0.0002
     - -0.0013
   * - DNL of 95 to 96
     - +0.0001
     - +0.0004
     - -0.0000
   * - DNL of 127 to 128
     - -0.0053
     - -0.0026
     - -0.0098
   * - DNL of 159 to 160
     - -0.0007
     - -0.0003
     - -0.0010
   * - DNL of 191 to 192
     - -0.0022
     - -0.0012
     - -0.0034
   * - DNL of 223 to 224
     - -0.0016
     - -0.0010
     - -0.0021
   * - worst carry (fine_dac_carry)
     - -0.0053
     - -0.0026
     - -0.0098
   * - i_unit after start-up
     - 799.6 uA
     - 523.7 uA
     - 1225.2 uA
   * - DAC current at code 255, four unit cells on
     - 467.1 uA
     - 317.3 uA
     - 713.6 uA

The carries are all within 0.01 LSB. The carry at 127 to 128, where every unit changes its switch, is the largest, because the fine diode's voltage rises with the code (by 17.5 mV from code 0 to code 255 at tt) and takes drain-source voltage from every unit. With the 480 nm units it was within 0.0004 LSB. With the switches at unequal current densities the carries were short by 0.16 to 0.33 LSB (note: Major carries short by a fifth to a third of an LSB).

Tuning
------

The fine span is f(255) / f(0) - 1 of each band. The fine step is the band's mean step, (f(255) - f(0)) / 255, as a fraction of the frequency that the bench finds for each target. The local step near those codes was within 5% of it at eight of nine targets and 12% above it at tt, 5.0 GHz (note: Codes of 4.0, 4.5 and 5.0 GHz from the band table).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (dco runs dco_tt, dco_slow and dco_fast of this revision, wire scale 1, schematic)
     - tt
     - slow
     - fast
   * - fine span over the 64 bands
     - 9.26 to 9.65%
     - 9.58 to 9.95%
     - 9.57 to 9.90%
   * - fine step at 4.0 GHz (per LSB)
     - 0.0360%
     - 0.0375%
     - 0.0360%
   * - fine step at 4.5 GHz
     - 0.0357%
     - 0.0372%
     - 0.0357%
   * - fine step at 5.0 GHz
     - 0.0361%
     - 0.0362%
     - 0.0358%

Unit cells
----------

Each cell is a unit of bit 0: a stack of eight 20 nm gates at 100 fins on its own source node, a steering pair of one fin a side and a 2-fin inverter. Its current therefore equals bit 0's at every corner and code, since its unit sees the same gate line and the same drain voltage when steered to i_out. Cell k is steered to i_out when unary_k is high, and the logic sets the cells as a thermometer code from cell 0. The cells add eight units to the binary full scale, and the four on at a bench's fixed codes raise the DAC current by four LSB (7.2 uA at tt) against the DAC before the cells were added.

The carries deck of the dco bench also steps the cells. After the binary codes, held with four cells on, it holds binary code 128 and sets every count from 0 to 8, each for 8 ns with the last 1 ns averaged as for the carries. A cell's step is the current step from one count to the next over the binary LSB from codes 0 to 255. The bench prints the step farthest from one LSB (unary_step_lsb), the cells' mean step over the LSB (unary_ratio) and the cells' own DNL, the step over their mean step less one, of the largest magnitude (unary_dnl_worst). The project's row fine_dac_unary_step holds the first within 0.98 to 1.02 LSB, the part of the loop gain's budget that the cells may take.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (dco runs dco_tt, dco_slow and dco_fast of this revision, wire scale 1, schematic)
     - tt
     - slow
     - fast
   * - cell step farthest from one LSB (unary_step_lsb)
     - 1.0001 (step to 1)
     - 0.9993 (step to 1)
     - 1.0001 (step to 1)
   * - mean cell step over the LSB (unary_ratio)
     - 1.00002
     - 0.99990
     - 1.00006
   * - largest own DNL of the cells (unary_dnl_worst)
     - -0.00005
     - -0.00065
     - -0.00006

The random error of a cell is its unit's, 2.3% of a step (one sigma) at tt from the unit's gate area, against 0.37 LSB at the binary MSB carry. In lock three to five cells are on, so the loop gain is the mean step of the two or three cells that switch.

A cell with the upper seven gates of its stack shared by all eight cells would need 47 devices for the cells instead of 96, but the shared node couples the cells. A cell steered to vss sits about 90 mV below one steered to i_out, so it draws a different current through the shared gates, and the steps bowed from 0.919 to 1.085 LSB over the counts at tt. Four shared gates bowed them from 0.990 to 1.010 LSB and saved only 7% of a tuning deck's CPU time (note: Unit cells and the CPU time of the DCO decks).

Drive in lock
-------------

The loop filter holds the binary code while the integrator stays within two codes of it and drives the rest through the cells (Logic, section Fine code and unit cells). The binary code then steps only when the ring drifts by about two codes, and such a step moves the phase by the random DNL of the carries that it crosses. The bandwidth at each mismatch seed's local gain waits for the dco_mismatch bench and stands in signoff/pending.
