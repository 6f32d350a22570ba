# Bias start-up deck failing its operating point at fast

The bias bench's start-up transient begins from the operating point with en low. At fast that operating point did not converge with either of the bench's two option sets (gear with abstol 1e-10 and reltol 1e-4, then the same with cshunt=1e-17). Gmin stepping, true gmin stepping and source stepping all failed, and ngspice stopped with "Transient op failed, timestep too small" on node bias_fine. With en low, bias_fine carries no current into the ring's 480-fin diode and is held only by leakage, so the Newton solve at that node is badly conditioned. The bench failed the same way on the commit before its circuit moved into benches/bias/startup.sp (run before_bias_fast), so the move did not cause it.

Other settings did not help: rshunt=1e12, gmin=1e-15, abstol=1e-12, noopiter, more gmin and source steps, and a tenfold larger node shunt. Starting from uic instead ran through, but it gave i_fine a settling time of 0.107 ns against 0.153 ns at tt, so it does not measure the same start.

The KLU sparse solver converges at fast with the first set's options. The bench now tries it as a third set, after the two default-solver sets. Reruns of the tt and slow start-up decks with KLU gave the same settling times as the default solver to 0.1 ps (runs after_bias_tt and after_bias_slow, schematic). The fast figures are from run after_bias_fast (schematic).
