`timescale 1ps/1ps

module tb_filter;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        bbpd = 1'b0;
  logic [5:0]  band;
  logic [7:0]  fine, unary, dtc_code;
  logic [3:0]  p;
  logic        div_rst;
  logic [1:0]  gear;
  logic [7:0]  preset_fine = 8'd128;
  logic [11:0] track_gain = 12'd512;
  logic [7:0]  gear_length = 8'd32;
  logic [1:0]  first_gear = 2'd0;
  integer      cycles = 300;
  integer      pattern = 0;
  integer      seed = 11;
  integer      value, k;

  // a counter on target at N.f = 18, so the count checks never restart the loop
  logic [5:0]  count = 6'd0;

  pll_logic dut (
    .clk, .rst_n, .cold_start(1'b0), .bbpd, .count, .n_int(5'd18), .n_frac(16'd0), .dtc_gain(8'd0),
    .preset_band(6'd20), .preset_fine, .preset_fraction(6'd0), .preset_length(8'd16), .track_gain, .first_gear, .gear_length,
    .calibrate(1'b0), .reg_write(1'b0), .reg_address(4'd0), .reg_write_data(16'd0),
    .band, .fine, .unary, .p, .dtc_code, .div_rst, .gear
  );

  // pattern 0: seeded random decisions; 1: always slow (bbpd = 0); 2: always fast; 3: three
  // slow and one fast, a drift in runs too short for the phase-hit ladder
  initial begin
    if ($value$plusargs("fine=%d", value)) preset_fine = value[7:0];
    if ($value$plusargs("kp=%d", value)) track_gain = value[11:0];
    if ($value$plusargs("length=%d", value)) gear_length = value[7:0];
    if ($value$plusargs("gear=%d", value)) first_gear = value[1:0];
    if ($value$plusargs("cycles=%d", value)) cycles = value;
    if ($value$plusargs("pattern=%d", value)) pattern = value;
    if ($value$plusargs("seed=%d", value)) seed = value;

    #100 rst_n = 1'b0;
    #2900 rst_n = 1'b1;
    for (k = 0; k < cycles; k = k + 1) begin
      #1000 bbpd = (pattern == 0) ? $random(seed) : (pattern == 3) ? (k % 4 == 3) : (pattern == 2);
      #1000 clk = 1'b1;
      #300 count = count + 6'd9;
      #1 $display("edge %0d bbpd %0d gear %0d fine %0d unary %b div_rst %0d", k, bbpd, gear, fine, unary,
                  div_rst);
      #1699 clk = 1'b0;
    end
    $finish;
  end

endmodule
