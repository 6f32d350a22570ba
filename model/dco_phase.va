`include "disciplines.vams"
`include "constants.vams"

`define LEVEL(node) (0.5 * (1.0 + tanh((V(node, vss) - 0.5) / vsharp)))

module dco_phase(band5, band4, band3, band2, band1, band0,
                 fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0,
                 phase, vss);

  inout band5, band4, band3, band2, band1, band0;
  inout fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0;
  inout phase, vss;
  electrical band5, band4, band3, band2, band1, band0;
  electrical fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0;
  electrical phase, vss;
  electrical excess;

  // frequency f_lock at band_lock and fine_lock, and its gains there (Hz a code)
  parameter real f_lock = 4.5e9 from (0:inf);
  parameter real band_lock = 32.0;
  parameter real fine_lock = 128.0;
  parameter real band_gain = -50e6;
  parameter real fine_gain = 1.5e6;

  // the excess phase is integrated against this frequency, in cycles
  parameter real fc = 4.5e9 from (0:inf);

  // codes arrive as levels of 0 and 1 V
  parameter real vsharp = 0.02 from (0:inf);

  real band, fine, frequency, at_rest;

  analog begin
    band = 32 * `LEVEL(band5) + 16 * `LEVEL(band4) + 8 * `LEVEL(band3)
         + 4 * `LEVEL(band2) + 2 * `LEVEL(band1) + `LEVEL(band0);
    fine = 128 * `LEVEL(fine7) + 64 * `LEVEL(fine6) + 32 * `LEVEL(fine5)
         + 16 * `LEVEL(fine4) + 8 * `LEVEL(fine3) + 4 * `LEVEL(fine2)
         + 2 * `LEVEL(fine1) + `LEVEL(fine0);
    frequency = f_lock + band_gain * (band - band_lock) + fine_gain * (fine - fine_lock);

    // held at zero through a conductance at the operating point, which
    // ngspice does not flag as static, so $abstime is tested
    at_rest = ($abstime > 0.0) ? 0.0 : 1.0;
    I(excess) <+ ddt(1e-12 * V(excess)) - 1e-12 * (frequency - fc) * (1.0 - at_rest)
               + 1e-3 * at_rest * V(excess);

    V(phase, vss) <+ V(excess);
  end

endmodule
