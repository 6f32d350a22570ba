`timescale 1ps/1ps

module loop_plant #(
  parameter integer SEED = 1,
  parameter bit     WRAP = 1'b1
) (
  input  logic        clk,
  input  logic [5:0]  band,
  input  logic [7:0]  fine,
  input  logic [3:0]  unary,
  input  logic        div_rst,
  input  logic [3:0]  p,
  input  logic [7:0]  dtc_code,
  input  logic [4:0]  n_int,
  input  logic [15:0] n_frac,
  output logic        bbpd = 1'b0,
  output logic [5:0]  count = 6'd0,
  output integer      edge_count = 0
);

  // DCO as model/dco.va gives it, tt figures unless overridden
  real    f0 = 9.6e9;
  real    band_step = 0.0417;
  real    fine_step = 4.0e-4;
  real    unary_step = 1.0;
  real    fine_bend = 0.0;
  real    carry_dnl = 0.0;
  integer carry_code = 256;
  real    phase = 0.0;
  real    frequency, target, ratio, error, wrapped, release_phase;
  real    offset = 0.0;
  real    jitter = 0.0;
  integer seed = SEED;
  integer lag = 0;
  integer held = 0;
  integer released_at = -1;
  integer hold_at = -1;
  integer hold_cycles = 0;
  integer hold_sign = 0;
  integer random_from = -1;
  integer pattern_from = -1;
  integer pattern_period = 4;
  integer pattern_ones = 1;
  integer stuck_band = -1;
  realtime last_time = 0;

  // DTC: lsb in ps (0 keeps the ideal divider and DTC), its relative error
  // and the square-law bow at mid code in ps
  real    dtc_lsb = 0.0;
  real    dtc_error = 0.0;
  real    dtc_bow = 0.0;
  real    divider_residue;
  integer captured_code = 0;
  integer used_code = 0;
  integer release_code = 0;

  // Two unit cells on give the binary code's own frequency, each cell steps unary_step
  // codes, and the binary codes from carry_code up sit carry_dnl codes off. A stuck band
  // holds the ring off the band code it is given.
  function automatic real dco(input integer band_code, input integer fine_code,
                              input logic [3:0] cells);
    integer used;
    real    code;
    used = (stuck_band >= 0) ? stuck_band : band_code;
    code = fine_code + ((fine_code >= carry_code) ? carry_dnl : 0.0) + unary_step * ($countones(cells) - 2);
    // fine_bend gives the gain 1 + fine_bend (c - 127.5) / 128 times the chord's from code 0 to 255
    code = code + fine_bend * ((code - 127.5) ** 2 - 127.5 ** 2) / 256.0;
    return f0 * (1.0 + fine_step * code) / (1.0 + band_step * used);
  endfunction

  task automatic advance;
    phase = phase + frequency * ($realtime - last_time) * 1e-12;
    last_time = $realtime;
  endtask

  // a step of the ring itself, which reaches it at once
  task automatic scale(input real factor);
    f0 = f0 * factor;
    target = dco(band, fine, unary);
  endtask

  // a step of the ring's phase, in ps
  task automatic kick(input real shift);
    advance();
    phase = phase + shift * 1e-12 * frequency;
  endtask

  // last compare in ps, zero while the divider is held
  function automatic real error_ps();
    return (released_at >= 0 && !div_rst) ? wrapped / frequency * 1e12 : 0.0;
  endfunction

  function automatic real dtc_delay(input integer code);
    real x;
    x = code / 255.0;
    return dtc_lsb * (1.0 + dtc_error) * code + 4.0 * dtc_bow * x * (1.0 - x);
  endfunction

  // a code reaches the ring lag ps after it leaves the logic
  always @(band or fine or unary) target <= #(lag) dco(band, fine, unary);

  always @(target) begin
    advance();
    frequency = target;
  end

  // counter: stages 2 to 7 of a ripple counter, one count per two DCO periods,
  // read 300 ps after the reference edge; the model deck holds it at zero
  always @(posedge clk) begin
    #300 advance();
    if (held == 0)
      count = $rtoi($floor(phase / 2.0)) % 64;
  end

  always @(negedge div_rst) begin
    advance();
    release_phase = phase;
    released_at = edge_count;
    release_code = captured_code;
    divider_residue = 0.0;
  end

  // Ideal divider and DTC from the release, with a seeded timing error on each
  // compare. The error is wrapped to half a reference period, as a detector
  // comparing each divider edge with the nearest reference edge sees it.
  //
  // With a DTC, the divider counts the ratios that p gives from the second
  // compare on, each read at the compare that ends its interval, and the DTC
  // delays each compare by the code it took on the edge before. The delay is
  // taken against that of the code before the release, so an exact gain
  // leaves the ideal compare.
  always @(posedge clk) begin
    edge_count = edge_count + 1;
    used_code = captured_code;
    captured_code = dtc_code;
    if (!div_rst && released_at >= 0) begin
      advance();
      ratio = (n_int < 16 ? 16 : n_int) + n_frac / 65536.0;
      error = phase - release_phase - ratio * (edge_count - released_at - 0.5) + offset
            + frequency * jitter * 1e-12 * $dist_normal(seed, 0, 1000) / 1000.0;
      if (dtc_lsb > 0.0 && edge_count - released_at >= 2) begin
        divider_residue = divider_residue + ratio - (16 + p);
        error = error + divider_residue
              + (dtc_delay(used_code) - dtc_delay(release_code)) * frequency * 1e-12;
      end
      wrapped = WRAP ? error - ratio * $floor(error / ratio + 0.5) : error;
      #1000 bbpd = (wrapped > 0.0);
    end

    // decisions held at one sign between two of the other, or made random or
    // periodic so the loop stops correcting
    #1001 if (hold_at >= 0 && (edge_count == hold_at - 1 || edge_count == hold_at + hold_cycles))
      bbpd = !hold_sign[0];
    else if (hold_at >= 0 && edge_count >= hold_at && edge_count < hold_at + hold_cycles)
      bbpd = hold_sign[0];
    else if (random_from >= 0 && edge_count >= random_from)
      bbpd = $random(seed);
    else if (pattern_from >= 0 && edge_count >= pattern_from)
      bbpd = ((edge_count - pattern_from) % pattern_period) < pattern_ones;
  end

  initial begin
    integer value;
    if ($value$plusargs("f0=%f", f0)) ;
    if ($value$plusargs("band_step=%f", band_step)) ;
    if ($value$plusargs("fine_step=%f", fine_step)) ;
    if ($value$plusargs("unary_step=%f", unary_step)) ;
    if ($value$plusargs("fine_bend=%f", fine_bend)) ;
    if ($value$plusargs("carry_dnl=%f", carry_dnl)) ;
    if ($value$plusargs("carry_code=%d", value)) carry_code = value;
    if ($value$plusargs("phase=%f", phase)) ;
    if ($value$plusargs("offset=%f", offset)) ;
    if ($value$plusargs("jitter=%f", jitter)) ;
    if ($value$plusargs("seed=%d", value)) seed = value;
    if ($value$plusargs("lag=%d", value)) lag = value;
    if ($value$plusargs("held=%d", value)) held = value;
    if ($value$plusargs("hold_at=%d", value)) hold_at = value;
    if ($value$plusargs("hold_cycles=%d", value)) hold_cycles = value;
    if ($value$plusargs("hold_sign=%d", value)) hold_sign = value;
    if ($value$plusargs("random_from=%d", value)) random_from = value;
    if ($value$plusargs("pattern_from=%d", value)) pattern_from = value;
    if ($value$plusargs("pattern_period=%d", value)) pattern_period = value;
    if ($value$plusargs("pattern_ones=%d", value)) pattern_ones = value;
    if ($value$plusargs("stuck_band=%d", value)) stuck_band = value;
    if ($value$plusargs("dtc_lsb=%f", dtc_lsb)) ;
    if ($value$plusargs("dtc_error=%f", dtc_error)) ;
    if ($value$plusargs("dtc_bow=%f", dtc_bow)) ;
    frequency = dco(63, 0, 8'h0f);
    target = frequency;
  end

endmodule
