`include "disciplines.vams"
`include "constants.vams"

`define LEVEL(node) (0.5 * (1.0 + tanh((V(node, vss) - 0.5) / vsharp)))

module dco_phase(band5, band4, band3, band2, band1, band0,
                 fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0,
                 unary7, unary6, unary5, unary4, unary3, unary2, unary1, unary0,
                 phase, vss);

  inout band5, band4, band3, band2, band1, band0;
  inout fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0;
  inout unary7, unary6, unary5, unary4, unary3, unary2, unary1, unary0;
  inout phase, vss;
  electrical band5, band4, band3, band2, band1, band0;
  electrical fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0;
  electrical unary7, unary6, unary5, unary4, unary3, unary2, unary1, unary0;
  electrical phase, vss;
  electrical excess;

  // period at fine code 128: a base, one weight for each band bit's capacitor bank,
  // and a bend over y = band / 63 of band_bend2 y^2 + band_bend3 y^3 + band_bend4 y^4 (s)
  parameter real period_base = 100e-12 from (0:inf);
  parameter real band_weight5 = 160e-12;
  parameter real band_weight4 = 80e-12;
  parameter real band_weight3 = 40e-12;
  parameter real band_weight2 = 20e-12;
  parameter real band_weight1 = 10e-12;
  parameter real band_weight0 = 5e-12;
  parameter real band_bend2 = 0.0;
  parameter real band_bend3 = 0.0;
  parameter real band_bend4 = 0.0;

  // period over its value at code 128, a cubic in u = (fine - 128) / 128
  parameter real fine_slope = -0.045;
  parameter real fine_curve = 0.0;
  parameter real fine_cube = 0.0;

  // the excess phase is integrated against this frequency, in cycles
  parameter real fc = 4.5e9 from (0:inf);

  // codes arrive as levels of 0 and 1 V
  parameter real vsharp = 0.02 from (0:inf);

  real y, fine, u, period, frequency, at_rest;

  analog begin
    y = (32 * `LEVEL(band5) + 16 * `LEVEL(band4) + 8 * `LEVEL(band3)
       + 4 * `LEVEL(band2) + 2 * `LEVEL(band1) + `LEVEL(band0)) / 63.0;
    period = period_base
           + band_weight5 * `LEVEL(band5) + band_weight4 * `LEVEL(band4)
           + band_weight3 * `LEVEL(band3) + band_weight2 * `LEVEL(band2)
           + band_weight1 * `LEVEL(band1) + band_weight0 * `LEVEL(band0)
           + y * y * (band_bend2 + y * (band_bend3 + y * band_bend4));
    // a fine code is the binary code with four unit cells on
    fine = 128 * `LEVEL(fine7) + 64 * `LEVEL(fine6) + 32 * `LEVEL(fine5)
         + 16 * `LEVEL(fine4) + 8 * `LEVEL(fine3) + 4 * `LEVEL(fine2)
         + 2 * `LEVEL(fine1) + `LEVEL(fine0)
         + `LEVEL(unary7) + `LEVEL(unary6) + `LEVEL(unary5) + `LEVEL(unary4)
         + `LEVEL(unary3) + `LEVEL(unary2) + `LEVEL(unary1) + `LEVEL(unary0) - 4.0;
    u = (fine - 128.0) / 128.0;
    frequency = 1.0 / (period * (1.0 + u * (fine_slope + u * (fine_curve + u * fine_cube))));

    // held at zero through a conductance at the operating point, which
    // ngspice does not flag as static, so $abstime is tested
    at_rest = ($abstime > 0.0) ? 0.0 : 1.0;
    I(excess) <+ ddt(1e-12 * V(excess)) - 1e-12 * (frequency - fc) * (1.0 - at_rest)
               + 1e-3 * at_rest * V(excess);

    V(phase, vss) <+ V(excess);
  end

endmodule
