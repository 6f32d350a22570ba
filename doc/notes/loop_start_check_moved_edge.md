# DTC start check read past a moved reference edge

The tt zero-gain run of the transistor pair failed its start check with the DTC's sense node 5.9 mV from its settled state, after a full run of 371.7 CPU-s. The check samples the reference's slow nodes 50 ps before each of the first four reference edges at their unmoved times. The pair moves every reference edge after a quarter period past the release by the shift that puts the first compare at -6 ps, here -69.5 ps, so the fourth edge came 19.5 ps before its sample and the sample fell on the reference's own switching.

The check of a run with a moved reference now reads only the cycles before the first moved edge, three in the pair's runs, and a run whose reference moves before its first edge fails. The start runs, the settling runs and the fits have no moved edges and keep four cycles.

Runs: loop bench at tt (c_tt, schematic), and d_tt with the check corrected.
