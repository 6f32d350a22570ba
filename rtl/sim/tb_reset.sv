`timescale 1ps/1ps

module tb_reset;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        bbpd = 1'b0;
  logic        cold_start = 1'b0;
  logic        calibrate = 1'b1;
  logic [5:0]  count = 6'd0;
  logic [5:0]  band;
  logic [7:0]  fine, unary, dtc_code;
  logic [3:0]  p;
  logic        div_rst;
  logic [1:0]  gear;
  logic [5:0]  found_band;
  logic [11:0] found_gain;
  logic [3:0]  reg_address = 4'd0;
  logic [15:0] reg_read_data;
  logic        locked;
  integer      checks = 0;
  integer      unknowns = 0;
  integer      seed = 7;
  integer      cycle;

  pll_logic dut (
    .clk, .rst_n, .cold_start, .bbpd, .count, .n_int(5'd18), .n_frac(16'd16384), .dtc_gain(8'd133),
    .calibrate, .preset_band(6'd20), .preset_fine(8'd128), .preset_fraction(6'd0), .preset_length(8'd16),
    .track_gain(12'd512),
    .first_gear(2'd0), .gear_length(8'd32),
    .reg_write(1'b0), .reg_address, .reg_write_data(16'd0), .reg_read_data,
    .band, .fine, .unary, .p, .dtc_code, .div_rst, .gear, .locked, .found_band, .found_gain
  );

  // Icarus gives $isunknown of a concatenation wider than 32 bits as 1, so
  // an unknown bit is found by the reduction instead
  task automatic check(input string where);
    checks = checks + 1;
    if ((^{band, fine, unary, p, dtc_code, div_rst, gear, found_band, found_gain}) === 1'bx
        || (^{reg_read_data, locked}) === 1'bx) begin
      unknowns = unknowns + 1;
      $display("unknown output %s at %0t: band %b fine %b unary %b p %b code %b div_rst %b gear %b found %b %b read %b locked %b",
               where, $time, band, fine, unary, p, dtc_code, div_rst, gear, found_band, found_gain,
               reg_read_data, locked);
    end
  endtask

  // asynchronous reset before any clock edge, then the preset path; the
  // second reset starts the cold start, which runs on to tracking
  initial begin
    #100 rst_n = 1'b0;
    #100 check("in reset before the clock");
    repeat (3) begin
      #2000 clk = 1'b1;
      #2000 clk = 1'b0;
      check("in reset");
    end
    rst_n = 1'b1;
    for (cycle = 0; cycle < 1100; cycle = cycle + 1) begin
      bbpd = $random(seed);
      // a counter near target at N.f = 18.25, one count of noise on each sample,
      // so that the cold start runs through to tracking
      count = 6'(((cycle + 1) * 73) / 8) + 6'($random(seed) & 1);
      reg_address = $random(seed);
      #1000 clk = 1'b1;
      #1000 check("after the rising edge");
      #1000 clk = 1'b0;
      #1000 check("after the falling edge");
      if (cycle == 250) begin
        rst_n = 1'b0;
        cold_start = 1'b1;
        #10 check("on a second reset");
        #10 rst_n = 1'b1;
      end
    end
    if (gear !== 2'd3) begin
      unknowns = unknowns + 1;
      $display("the cold start did not reach tracking");
    end
    $display("checks %0d unknowns %0d", checks, unknowns);
    if (unknowns == 0) $display("PASS"); else $display("FAIL");
    $finish;
  end

endmodule
