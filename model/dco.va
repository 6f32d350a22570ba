`include "disciplines.vams"
`include "constants.vams"

`define LEVEL(node) (0.5 * (1.0 + tanh((V(node, vss) - 0.5 * V(vdd, vss)) / vsharp)))

module dco_va(band5, band4, band3, band2, band1, band0,
              fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0,
              unary7, unary6, unary5, unary4, unary3, unary2, unary1, unary0,
              i_fine, i_unit, tap, vdd, vss);

  inout band5, band4, band3, band2, band1, band0;
  inout fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0;
  inout unary7, unary6, unary5, unary4, unary3, unary2, unary1, unary0;
  inout i_fine, i_unit, tap, vdd, vss;
  electrical band5, band4, band3, band2, band1, band0;
  electrical fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0;
  electrical unary7, unary6, unary5, unary4, unary3, unary2, unary1, unary0;
  electrical i_fine, i_unit, tap, vdd, vss;
  electrical excess;

  // frequency at band 0 and fine 0
  parameter real f0 = 7.7e9 from (0:inf);

  // bank load per band LSB, relative to the ring's own load
  parameter real band_step = 0.0417 from [0:inf);

  // frequency step per fine LSB, relative
  parameter real fine_step = 4.0e-4 from [0:inf);

  // the excess phase is integrated against this frequency, in cycles
  parameter real fc = 4.5e9 from (0:inf);
  parameter real phase0 = 0.0;

  parameter real sharpness = 4.0 from (0:inf);
  parameter real vsharp = 0.02 from (0:inf);
  parameter real rload = 20e3 from (0:inf);

  real band, fine, frequency, phase, at_rest;

  analog begin
    band = 32 * `LEVEL(band5) + 16 * `LEVEL(band4) + 8 * `LEVEL(band3)
         + 4 * `LEVEL(band2) + 2 * `LEVEL(band1) + `LEVEL(band0);
    // a fine code is the binary code with four unit cells on
    fine = 128 * `LEVEL(fine7) + 64 * `LEVEL(fine6) + 32 * `LEVEL(fine5)
         + 16 * `LEVEL(fine4) + 8 * `LEVEL(fine3) + 4 * `LEVEL(fine2)
         + 2 * `LEVEL(fine1) + `LEVEL(fine0)
         + `LEVEL(unary7) + `LEVEL(unary6) + `LEVEL(unary5) + `LEVEL(unary4)
         + `LEVEL(unary3) + `LEVEL(unary2) + `LEVEL(unary1) + `LEVEL(unary0) - 4.0;
    frequency = f0 * (1.0 + fine_step * fine) / (1.0 + band_step * band);

    // The operating point holds the excess phase at zero through a
    // conductance that is removed for the transient. analysis("static") is
    // not seen in ngspice's operating point, so $abstime is tested instead.
    at_rest = ($abstime > 0.0) ? 0.0 : 1.0;
    I(excess) <+ ddt(1e-12 * V(excess)) - 1e-12 * (frequency - fc) * (1.0 - at_rest)
               + 1e-3 * at_rest * V(excess);

    phase = fc * $abstime + V(excess) + phase0;
    V(tap, vss) <+ V(vdd, vss) * 0.5 * (1.0 + tanh(sharpness * sin(2.0 * `M_PI * phase)));

    I(i_fine, vss) <+ V(i_fine, vss) / rload;
    I(i_unit, vss) <+ V(i_unit, vss) / rload;
  end

endmodule
