`timescale 1ps/1ps

module tb_cold;

  localparam integer PERIOD = 4000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        cold_start = 1'b1;
  logic        bbpd = 1'b0;
  logic [5:0]  count = 6'd0;
  logic [4:0]  n_int = 5'd18;
  logic [15:0] n_frac = 16'd16384;
  logic [7:0]  track_gain = 8'd8;
  logic [5:0]  band, found_band;
  logic [7:0]  fine, dtc_code, found_gain;
  logic [3:0]  p;
  logic        div_rst;
  logic [1:0]  gear;

  // DCO as model/dco.va gives it, tt figures unless overridden
  real    f0 = 9.6e9;
  real    band_step = 0.0417;
  real    fine_step = 4.0e-4;
  real    phase = 0.0;
  real    frequency, target_frequency, release_phase, ratio, error;
  real    offset = 0.0;
  integer lag = 0;
  integer cycles = 700;
  integer edge_count = 0;
  integer released_at = -1;
  integer value;
  realtime last_time = 0;

  pll_logic dut (
    .clk, .rst_n, .cold_start, .bbpd, .count, .n_int, .n_frac, .dtc_gain(8'd128),
    .preset_band(6'd20), .preset_fine(8'd100), .preset_fraction(6'd0), .preset_length(8'd16),
    .track_gain, .first_gear(2'd1), .gear_length(8'd32),
    .reg_write(1'b0), .reg_address(3'd0), .reg_write_data(16'd0),
    .band, .fine, .p, .dtc_code, .div_rst, .gear, .found_band, .found_gain
  );

  function automatic real dco(input integer band_code, input integer fine_code);
    return f0 * (1.0 + fine_step * fine_code) / (1.0 + band_step * band_code);
  endfunction

  task automatic advance;
    phase = phase + frequency * ($realtime - last_time) * 1e-12;
    last_time = $realtime;
  endtask

  // a code reaches the ring lag ps after it leaves the logic
  always @(band or fine) target_frequency <= #(lag) dco(band, fine);

  always @(target_frequency) begin
    advance();
    frequency = target_frequency;
  end

  // counter: stages 2 to 7 of a ripple counter, one count per two DCO periods,
  // sampled 300 ps after the reference edge by the retimed reference
  always @(posedge clk) begin
    #300 advance();
    count = $rtoi($floor(phase / 2.0)) % 64;
  end

  // ideal divider and DTC from the release: the detector compares the DCO
  // phase with N.f cycles a reference cycle, offset by the release error
  always @(negedge div_rst) begin
    advance();
    release_phase = phase;
    released_at = edge_count;
  end

  always @(posedge clk) begin
    if (!div_rst && released_at >= 0) begin
      advance();
      error = phase - release_phase - ratio * (edge_count - released_at - 0.5) + offset;
      #1000 bbpd = (error > 0.0);
    end
  end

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
    if ($value$plusargs("f0=%f", f0)) ;
    if ($value$plusargs("band_step=%f", band_step)) ;
    if ($value$plusargs("fine_step=%f", fine_step)) ;
    if ($value$plusargs("phase=%f", phase)) ;
    if ($value$plusargs("offset=%f", offset)) ;
    if ($value$plusargs("lag=%d", value)) lag = value;
    if ($value$plusargs("cycles=%d", value)) cycles = value;
    if ($value$plusargs("nint=%d", value)) n_int = value[4:0];
    if ($value$plusargs("nfrac=%d", value)) n_frac = value[15:0];
    if ($value$plusargs("kp=%d", value)) track_gain = value[7:0];
    if ($value$plusargs("cold=%d", value)) cold_start = value[0];
    ratio = (n_int < 16 ? 16 : n_int) + n_frac / 65536.0;
    frequency = dco(63, 0);
    target_frequency = frequency;

    #100 rst_n = 1'b0;
    #(PERIOD - 100) rst_n = 1'b1;
    repeat (cycles) begin
      #(PERIOD / 2) clk = 1'b1;
      edge_count = edge_count + 1;
      #2 $display("edge %0d state %0d band %0d fine %0d div_rst %0d gear %0d hold %0d bbpd %0d integral %0d error %0.4f",
                  edge_count, dut.sequencer.state, band, fine, div_rst, gear, dut.hold, bbpd,
                  dut.loop_filter.integral, (released_at >= 0) ? error / frequency * 1e12 : 0.0);
      #(PERIOD / 2 - 2) clk = 1'b0;
    end
    $display("found band %0d gain %0d", found_band, found_gain);
    $finish;
  end

endmodule
