`timescale 1ps/1ps

module loop_plant #(
  parameter integer SEED = 1,
  parameter bit     WRAP = 1'b1
) (
  input  logic        clk,
  input  logic [5:0]  band,
  input  logic [7:0]  fine,
  input  logic        div_rst,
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

  // a stuck band holds the ring off the band code it is given
  function automatic real dco(input integer band_code, input integer fine_code);
    integer used;
    used = (stuck_band >= 0) ? stuck_band : band_code;
    return f0 * (1.0 + fine_step * fine_code) / (1.0 + band_step * used);
  endfunction

  task automatic advance;
    phase = phase + frequency * ($realtime - last_time) * 1e-12;
    last_time = $realtime;
  endtask

  // a step of the ring itself, which reaches it at once
  task automatic scale(input real factor);
    f0 = f0 * factor;
    target = dco(band, fine);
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

  // a code reaches the ring lag ps after it leaves the logic
  always @(band or fine) target <= #(lag) dco(band, fine);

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
  end

  // Ideal divider and DTC from the release, with a seeded timing error on each
  // compare. The error is wrapped to half a reference period, as a detector
  // comparing each divider edge with the nearest reference edge sees it.
  always @(posedge clk) begin
    edge_count = edge_count + 1;
    if (!div_rst && released_at >= 0) begin
      advance();
      ratio = (n_int < 16 ? 16 : n_int) + n_frac / 65536.0;
      error = phase - release_phase - ratio * (edge_count - released_at - 0.5) + offset
            + frequency * jitter * 1e-12 * $dist_normal(seed, 0, 1000) / 1000.0;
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
    frequency = dco(63, 0);
    target = frequency;
  end

endmodule
