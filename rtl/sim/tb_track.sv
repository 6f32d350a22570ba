`timescale 1ps/1ps

module tb_track;

  localparam integer PERIOD = 4000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        bbpd = 1'b0;
  logic [5:0]  count = 6'd0;
  logic [5:0]  band;
  logic [7:0]  fine, dtc_code;
  logic [3:0]  p;
  logic        div_rst;
  logic [1:0]  gear;
  logic [13:0] word;

  // behavioural DCO with the tt figures of model/dco.va
  real    f0 = 9.6e9;
  real    band_step = 0.0417;
  real    fine_step = 4.0e-4;
  real    phase = 0.0;
  real    frequency, ratio, error, wrapped;
  real    offset = 0.0;
  real    jitter = 0.0;
  integer seed = 3;
  integer count_held = 0;
  integer cycles = 1200;
  integer edge_count = 0;
  integer released_at = -1;
  integer n_int = 18;
  integer n_frac = 0;
  integer value;
  realtime last_time = 0;
  real    release_phase;
  string  rising;

  pll_cosim dut (.clk, .rst_n, .bbpd, .count, .band, .fine, .p, .dtc_code, .div_rst, .gear, .word);

  function automatic real dco(input integer band_code, input integer fine_code);
    return f0 * (1.0 + fine_step * fine_code) / (1.0 + band_step * band_code);
  endfunction

  task automatic advance;
    phase = phase + frequency * ($realtime - last_time) * 1e-12;
    last_time = $realtime;
  endtask

  always @(band or fine) begin
    advance();
    frequency = dco(band, fine);
  end

  // counter read 300 ps after the edge; the model deck holds it at zero
  always @(posedge clk) begin
    #300 advance();
    if (count_held == 0)
      count = $rtoi($floor(phase / 2.0)) % 64;
  end

  always @(negedge div_rst) begin
    advance();
    release_phase = phase;
    released_at = edge_count;
  end

  // ideal divider and DTC, with a seeded timing error on each compare
  always @(posedge clk) begin
    if (!div_rst && released_at >= 0) begin
      advance();
      error = phase - release_phase - ratio * (edge_count - released_at - 0.5) + offset
            + frequency * jitter * 1e-12 * $dist_normal(seed, 0, 1000) / 1000.0;
      wrapped = error - ratio * $floor(error / ratio + 0.5);
      #1000 bbpd = (wrapped > 0.0);
    end
  end

  initial begin
    if ($value$plusargs("nint=%d", value)) n_int = value;
    if ($value$plusargs("nfrac=%d", value)) n_frac = value;
    if ($value$plusargs("offset=%f", offset)) ;
    if ($value$plusargs("jitter=%f", jitter)) ;
    if ($value$plusargs("seed=%d", value)) seed = value;
    if ($value$plusargs("held=%d", value)) count_held = value;
    if ($value$plusargs("cycles=%d", value)) cycles = value;
    ratio = n_int + n_frac / 65536.0;
    frequency = dco(63, 0);

    #100 rst_n = 1'b0;
    #(PERIOD - 100) rst_n = 1'b1;
    #(PERIOD / 2);
    repeat (cycles) begin
      clk = 1'b1;
      edge_count = edge_count + 1;
      #1000 rising = $sformatf("%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", edge_count, bbpd, count,
                               band, fine, p, dtc_code, div_rst, gear, word);
`ifdef LOCK_STATUS
      $display("status %0d locked %0d error %0.3f", edge_count, dut.logic_core.locked,
               (released_at >= 0) ? wrapped / frequency * 1e12 : 0.0);
`endif
      #(PERIOD / 2 - 1000) clk = 1'b0;

      // one line a cycle: the rising edge's inputs and outputs, then p, code
      // and div_rst after the falling edge
      #1000 $display("%s %0d %0d %0d", rising, p, dtc_code, div_rst);
      #(PERIOD / 2 - 1000);
    end
    $finish;
  end

endmodule
