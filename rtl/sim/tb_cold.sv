`timescale 1ps/1ps

module tb_cold;

  localparam integer PERIOD = 4000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        cold_start = 1'b1;
  logic        bbpd;
  logic [5:0]  count;
  logic [4:0]  n_int = 5'd18;
  logic [15:0] n_frac = 16'd16384;
  logic [11:0] track_gain = 12'd512;
  logic [5:0]  band, found_band;
  logic [7:0]  fine, unary, dtc_code;
  logic [11:0] found_gain;
  logic [3:0]  p;
  logic        div_rst;
  logic [1:0]  gear;

  integer      cycles = 700;
  logic        loss = 1'b0;
  integer      edge_count;
  integer      value;

  pll_logic dut (
    .clk, .rst_n, .cold_start, .bbpd, .count, .n_int, .n_frac, .dtc_gain(8'd128),
    .calibrate(1'b0), .preset_band(6'd20), .preset_fine(8'd100), .preset_fraction(6'd0), .preset_length(8'd16),
    .track_gain, .first_gear(2'd1), .gear_length(8'd32),
    .reg_write(1'b0), .reg_address(4'd0), .reg_write_data(16'd0),
    .band, .fine, .unary, .p, .dtc_code, .div_rst, .gear, .found_band, .found_gain
  );

  // errors stay unwrapped, so a release several DCO cycles off gives decisions of one sign
  loop_plant #(.WRAP(1'b0)) plant (.clk, .band, .fine, .unary, .div_rst, .p, .dtc_code, .n_int,
                                   .n_frac, .bbpd, .count, .edge_count);

  // window totals are read half a cycle before the edge that uses them
  always @(negedge clk) begin
    if (dut.band_search.active && dut.band_search.last)
      $display("step %0d band %0d total %0d", dut.band_search.step, dut.band_search.trial,
               dut.band_search.total);
    if (dut.fine_gain.state == dut.fine_gain.LOW && dut.fine_gain.last)
      $display("low %0d", dut.fine_gain.total);
    if (dut.fine_gain.state == dut.fine_gain.HIGH && dut.fine_gain.last)
      $display("high %0d", dut.fine_gain.total);
    if (dut.sequencer.state == dut.sequencer.LOADING)
      $display("preset fine %0d fraction %0d gain %0d", dut.fine_gain.code, dut.fine_gain.fraction,
               found_gain);
  end

  initial begin
    if ($value$plusargs("cycles=%d", value)) cycles = value;
    if ($value$plusargs("nint=%d", value)) n_int = value[4:0];
    if ($value$plusargs("nfrac=%d", value)) n_frac = value[15:0];
    if ($value$plusargs("kp=%d", value)) track_gain = value[11:0];
    if ($value$plusargs("cold=%d", value)) cold_start = value[0];

    #100 rst_n = 1'b0;
    #(PERIOD - 100) rst_n = 1'b1;
    repeat (cycles) begin
      #(PERIOD / 2 - 1) loss = dut.lock_detect.loss;
      #1 clk = 1'b1;
      #2 $display("edge %0d state %0d band %0d fine %0d binary %0d cells %0d div_rst %0d gear %0d hold %0d bbpd %0d loss %0d integral %0d error %0.4f",
                  edge_count, dut.sequencer.state, band, fine + $countones(unary) - 4, fine,
                  $countones(unary), div_rst, gear, dut.hold, bbpd,
                  loss, dut.loop_filter.integral, plant.error_ps());
      #(PERIOD / 2 - 2) clk = 1'b0;
    end
    $display("found band %0d gain %0d", found_band, found_gain);
    $finish;
  end

endmodule
