`timescale 1ps/1ps

module tb_lock;

  localparam integer PERIOD = 4000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        cold_start = 1'b0;
  logic        bbpd = 1'b0;
  logic [5:0]  count = 6'd0;
  logic [4:0]  n_int = 5'd18;
  logic [15:0] n_frac = 16'd16384;
  logic [5:0]  preset_band = 6'd30;
  logic [7:0]  preset_fine = 8'd174;
  logic [7:0]  track_gain = 8'd8;
  logic        reg_write = 1'b0;
  logic [2:0]  reg_address = 3'd0;
  logic [15:0] reg_write_data = 16'd0;
  logic [15:0] reg_read_data;
  logic [5:0]  band, found_band;
  logic [7:0]  fine, dtc_code, found_gain;
  logic [3:0]  p;
  logic        div_rst, locked;
  logic [1:0]  gear;

  // DCO as model/dco.va gives it, tt figures unless overridden
  real    f0 = 9.6e9;
  real    band_step = 0.0417;
  real    fine_step = 4.0e-4;
  real    phase = 0.0;
  real    frequency, ratio, error, wrapped, release_phase;
  real    offset = 0.0;
  real    jitter = 0.0;
  real    drift = 0.0;
  real    step = 0.0;
  integer seed = 1;
  integer cycles = 1000;
  integer edge_count = 0;
  integer released_at = -1;
  integer flip_at = -1;
  integer flip_mask = 0;
  integer drift_from = -1;
  integer step_at = -1;
  integer write_at = -1;
  integer write_int = 16;
  integer write_frac = 0;
  integer registers = 0;
  integer stage_at = -1;
  integer hold_at = -1;
  integer hold_cycles = 0;
  integer hold_sign = 0;
  integer random_from = -1;
  integer rail_at = -1;
  integer pattern_from = -1;
  integer pattern_period = 4;
  integer pattern_ones = 1;
  integer value;
  realtime last_time = 0;

  pll_logic dut (
    .clk, .rst_n, .cold_start, .bbpd, .count, .n_int, .n_frac, .dtc_gain(8'd133),
    .preset_band, .preset_fine, .preset_fraction(6'd0), .preset_length(8'd16), .track_gain,
    .first_gear(2'd1), .gear_length(8'd32), .reg_write, .reg_address, .reg_write_data,
    .reg_read_data, .band, .fine, .p, .dtc_code, .div_rst, .gear, .locked, .found_band,
    .found_gain
  );

  function automatic real dco(input integer band_code, input integer fine_code);
    return f0 * (1.0 + fine_step * fine_code) / (1.0 + band_step * band_code);
  endfunction

  task automatic advance;
    phase = phase + frequency * ($realtime - last_time) * 1e-12;
    last_time = $realtime;
  endtask

  task automatic retune;
    advance();
    frequency = dco(band, fine);
  endtask

  always @(band or fine) retune();

  // counter: one count per two DCO periods, read 300 ps after the reference edge
  always @(posedge clk) begin
    #300 advance();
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
    if (!div_rst && released_at >= 0) begin
      advance();
      error = phase - release_phase - ratio * (edge_count - released_at - 0.5) + offset
            + frequency * jitter * 1e-12 * $dist_normal(seed, 0, 1000) / 1000.0;
      wrapped = error - ratio * $floor(error / ratio + 0.5);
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

  task automatic write_register(input logic [2:0] address, input logic [15:0] data);
    reg_write = 1'b1;
    reg_address = address;
    reg_write_data = data;
    @(posedge clk) #1 reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [15:0] data);
    reg_address = address;
    @(posedge clk) #1 data = reg_read_data;
  endtask

  // the testbench drives the clock, so register accesses wait on it from here
  logic [15:0] data;
  logic [4:0]  flags = 5'd0;

  initial begin
    @(negedge rst_n);
    @(posedge rst_n);
    if (registers != 0) begin
      repeat (4) @(negedge clk);
      write_register(3'd3, 16'hffd5);
      write_register(3'd4, 16'hff5a);
      write_register(3'd5, 16'h00c3);
      write_register(3'd0, 16'h1234);
      read_register(3'd3, data); $display("read band %0d", data);
      read_register(3'd4, data); $display("read fine %0d", data);
      read_register(3'd5, data); $display("read code %0d", data);
      read_register(3'd0, data); $display("read frac %0d", data);
      write_register(3'd2, 16'h0007);
      read_register(3'd2, data); $display("read override %0d", data);
      @(negedge clk) $display("outputs band %0d fine %0d code %0d", band, fine, dtc_code);
      write_register(3'd2, 16'h0000);
      @(negedge clk) $display("released band %0d fine %0d code %0d", band, fine, dtc_code);
    end
  end

  always @(negedge clk) begin
    if (edge_count == write_at) begin
      write_register(3'd0, write_frac[15:0]);
      write_register(3'd1, write_int[15:0]);
      ratio = (write_int < 16 ? 16 : write_int) + write_frac / 65536.0;
    end
    if (edge_count == stage_at)
      write_register(3'd0, write_frac[15:0]);
  end

  initial begin
    if ($value$plusargs("f0=%f", f0)) ;
    if ($value$plusargs("band_step=%f", band_step)) ;
    if ($value$plusargs("fine_step=%f", fine_step)) ;
    if ($value$plusargs("phase=%f", phase)) ;
    if ($value$plusargs("offset=%f", offset)) ;
    if ($value$plusargs("jitter=%f", jitter)) ;
    if ($value$plusargs("drift=%f", drift)) ;
    if ($value$plusargs("step=%f", step)) ;
    if ($value$plusargs("seed=%d", value)) seed = value;
    if ($value$plusargs("cycles=%d", value)) cycles = value;
    if ($value$plusargs("cold=%d", value)) cold_start = value[0];
    if ($value$plusargs("nint=%d", value)) n_int = value[4:0];
    if ($value$plusargs("nfrac=%d", value)) n_frac = value[15:0];
    if ($value$plusargs("band=%d", value)) preset_band = value[5:0];
    if ($value$plusargs("fine=%d", value)) preset_fine = value[7:0];
    if ($value$plusargs("kp=%d", value)) track_gain = value[7:0];
    if ($value$plusargs("flip_at=%d", value)) flip_at = value;
    if ($value$plusargs("flip_mask=%d", value)) flip_mask = value;
    if ($value$plusargs("drift_from=%d", value)) drift_from = value;
    if ($value$plusargs("step_at=%d", value)) step_at = value;
    if ($value$plusargs("write_at=%d", value)) write_at = value;
    if ($value$plusargs("write_int=%d", value)) write_int = value;
    if ($value$plusargs("write_frac=%d", value)) write_frac = value;
    if ($value$plusargs("registers=%d", value)) registers = value;
    if ($value$plusargs("stage_at=%d", value)) stage_at = value;
    if ($value$plusargs("hold_at=%d", value)) hold_at = value;
    if ($value$plusargs("hold_cycles=%d", value)) hold_cycles = value;
    if ($value$plusargs("hold_sign=%d", value)) hold_sign = value;
    if ($value$plusargs("random_from=%d", value)) random_from = value;
    if ($value$plusargs("rail_at=%d", value)) rail_at = value;
    if ($value$plusargs("pattern_from=%d", value)) pattern_from = value;
    if ($value$plusargs("pattern_period=%d", value)) pattern_period = value;
    if ($value$plusargs("pattern_ones=%d", value)) pattern_ones = value;
    ratio = (n_int < 16 ? 16 : n_int) + n_frac / 65536.0;
    frequency = dco(63, 0);

    #100 rst_n = 1'b0;
    #(PERIOD - 100) rst_n = 1'b1;
    #(PERIOD / 2);
    repeat (cycles) begin
      clk = 1'b1;
      edge_count = edge_count + 1;

      // an upset of the band register, held until the logic writes it again, or
      // the integrator set into its top code
      #5 if (edge_count == flip_at)
        force dut.band_register = dut.band_register ^ flip_mask[5:0];
      if (edge_count == rail_at)
        force dut.loop_filter.integral = 24'hff8000;
      #1 release dut.band_register;
      release dut.loop_filter.integral;

      // a step or slow drift of the ring
      if (edge_count == step_at) begin
        f0 = f0 * (1.0 + step);
        retune();
      end
      if (drift_from >= 0 && edge_count >= drift_from) begin
        f0 = f0 * (1.0 + drift);
        retune();
      end

      // the loss flags were sampled before this edge, so they show what it registered
      #4 $display("edge %0d state %0d band %0d fine %0d div_rst %0d gear %0d locked %0d loss %0d rail %0d short %0d long %0d sign %0d found %0d bbpd %0d whole %0d error %0.3f",
                  edge_count, dut.sequencer.state, band, fine, div_rst, gear, locked, flags[4],
                  flags[3], flags[2], flags[1], flags[0], found_band, bbpd,
                  dut.loop_filter.integral[23:16],
                  (released_at >= 0 && !div_rst) ? wrapped / frequency * 1e12 : 0.0);
      #(PERIOD / 2 - 10) clk = 1'b0;
      #(PERIOD / 2 - 10) flags = {dut.lock_detect.loss, dut.lock_detect.rail_loss,
                                  dut.lock_detect.loss && dut.lock_detect.short_lost,
                                  dut.lock_detect.loss && dut.lock_detect.long_lost,
                                  dut.lock_detect.loss && dut.lock_detect.sign_lost};
      #10;
    end

    // status and found registers through the port
    reg_address = 3'd6;
    clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
    reg_address = 3'd7;
    $display("status %0d", reg_read_data);
    #(PERIOD / 2) clk = 1'b1;
    #1 $display("found %0d", reg_read_data);
    $finish;
  end

endmodule
