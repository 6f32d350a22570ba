`timescale 1ps/1ps

module tb_lock;

  localparam integer PERIOD = 4000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        cold_start = 1'b0;
  logic        bbpd;
  logic [5:0]  count;
  logic [4:0]  n_int = 5'd18;
  logic [15:0] n_frac = 16'd16384;
  logic [5:0]  preset_band = 6'd30;
  logic [7:0]  preset_fine = 8'd174;
  logic [11:0] track_gain = 12'd512;
  logic [7:0]  dtc_gain = 8'd133;
  logic        calibrate = 1'b0;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_address = 4'd0;
  logic [15:0] reg_write_data = 16'd0;
  logic [15:0] reg_read_data;
  logic [5:0]  band, found_band;
  logic [7:0]  fine, unary, dtc_code;
  logic [11:0] found_gain;
  logic [3:0]  p;
  logic        div_rst, locked;
  logic [1:0]  gear;

  logic [4:0]  divider_int;
  logic [15:0] divider_frac;
  integer      edge_count;
  real    drift = 0.0;
  real    step = 0.0;
  integer cycles = 1000;
  integer flip_at = -1;
  integer flip_mask = 0;
  integer drift_from = -1;
  integer step_at = -1;
  integer write_at = -1;
  integer write_int = 16;
  integer write_frac = 0;
  integer registers = 0;
  integer stage_at = -1;
  integer rail_at = -1;
  integer hit_at = -1;
  real    hit = 0.0;
  integer value;

  pll_logic dut (
    .clk, .rst_n, .cold_start, .bbpd, .count, .n_int, .n_frac, .dtc_gain, .calibrate,
    .preset_band, .preset_fine, .preset_fraction(6'd0), .preset_length(8'd16), .track_gain,
    .first_gear(2'd1), .gear_length(8'd32), .reg_write, .reg_address, .reg_write_data,
    .reg_read_data, .band, .fine, .unary, .p, .dtc_code, .div_rst, .gear, .locked, .found_band,
    .found_gain
  );

  loop_plant plant (.clk, .band, .fine, .unary, .div_rst, .p, .dtc_code, .n_int(divider_int),
                    .n_frac(divider_frac), .bbpd, .count, .edge_count);

  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    reg_write = 1'b1;
    reg_address = address;
    reg_write_data = data;
    @(posedge clk) #1 reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    reg_address = address;
    @(posedge clk) #1 data = reg_read_data;
  endtask

  // the testbench drives the clock, so register accesses wait on it from here
  logic [15:0] data;
  logic [6:0]  flags = 7'd0;
  string       names [0:5] = '{"status", "found", "gain", "calibration", "dtc_gain", "dtc_square"};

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

      // the ideal divider follows the written N.f
      divider_int = write_int[4:0];
      divider_frac = write_frac[15:0];
    end
    if (edge_count == stage_at)
      write_register(3'd0, write_frac[15:0]);
  end

  initial begin
    if ($value$plusargs("drift=%f", drift)) ;
    if ($value$plusargs("step=%f", step)) ;
    if ($value$plusargs("cycles=%d", value)) cycles = value;
    if ($value$plusargs("cold=%d", value)) cold_start = value[0];
    if ($value$plusargs("nint=%d", value)) n_int = value[4:0];
    if ($value$plusargs("nfrac=%d", value)) n_frac = value[15:0];
    if ($value$plusargs("band=%d", value)) preset_band = value[5:0];
    if ($value$plusargs("fine=%d", value)) preset_fine = value[7:0];
    if ($value$plusargs("kp=%d", value)) track_gain = value[11:0];
    if ($value$plusargs("gain=%d", value)) dtc_gain = value[7:0];
    if ($value$plusargs("lms=%d", value)) calibrate = value[0];
    if ($value$plusargs("flip_at=%d", value)) flip_at = value;
    if ($value$plusargs("flip_mask=%d", value)) flip_mask = value;
    if ($value$plusargs("drift_from=%d", value)) drift_from = value;
    if ($value$plusargs("step_at=%d", value)) step_at = value;
    if ($value$plusargs("write_at=%d", value)) write_at = value;
    if ($value$plusargs("write_int=%d", value)) write_int = value;
    if ($value$plusargs("write_frac=%d", value)) write_frac = value;
    if ($value$plusargs("registers=%d", value)) registers = value;
    if ($value$plusargs("stage_at=%d", value)) stage_at = value;
    if ($value$plusargs("rail_at=%d", value)) rail_at = value;
    if ($value$plusargs("hit_at=%d", value)) hit_at = value;
    if ($value$plusargs("hit=%f", hit)) ;
    divider_int = n_int;
    divider_frac = n_frac;

    #100 rst_n = 1'b0;
    #(PERIOD - 100) rst_n = 1'b1;
    #(PERIOD / 2);
    repeat (cycles) begin
      clk = 1'b1;

      // an upset of the band register, held until the logic writes it again, or
      // the integrator set into its top code
      #5 if (edge_count == flip_at)
        force dut.band_register = dut.band_register ^ flip_mask[5:0];
      if (edge_count == rail_at)
        force dut.loop_filter.integral = 25'h1ff0000;
      #1 release dut.band_register;
      release dut.loop_filter.integral;

      // a step, phase hit or slow drift of the ring
      if (edge_count == hit_at)
        plant.kick(hit);
      if (edge_count == step_at)
        plant.scale(1.0 + step);
      if (drift_from >= 0 && edge_count >= drift_from)
        plant.scale(1.0 + drift);

      // the loss flags and the filter's gear were sampled before this edge, so
      // they show what it registered
      #4 $display("edge %0d state %0d band %0d fine %0d binary %0d cells %0d div_rst %0d gear %0d locked %0d loss %0d rail %0d short %0d long %0d timeout %0d found %0d bbpd %0d whole %0d climb %0d integral %0d loop %0d code %0d dtc_gain %0d square %0d cal %0d error %0.3f",
                  edge_count, dut.sequencer.state, band, fine + $countones(unary) - 4, fine,
                  $countones(unary), div_rst, gear, locked, flags[4],
                  flags[3], flags[2], flags[1], flags[0], found_band, bbpd,
                  dut.loop_filter.integral[24:17], flags[6:5], dut.loop_filter.integral,
                  dut.loop_locked, dtc_code, dut.calibrated_gain, dut.square_gain,
                  {dut.unexcited, dut.saturated, dut.settled, dut.cal_fail}, plant.error_ps());
      #(PERIOD / 2 - 10) clk = 1'b0;
      #(PERIOD / 2 - 10) flags = {dut.filter_gear, dut.lock_detect.loss, dut.lock_detect.rail_loss,
                                  dut.lock_detect.loss && dut.lock_detect.short_lost,
                                  dut.lock_detect.loss && dut.lock_detect.long_lost,
                                  dut.timeout};
      #10;
    end

    // the read-only registers through the port, each read an edge after its address
    foreach (names[k]) begin
      reg_address = 4'(6 + k);
      clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      $display("%s %0d", names[k], reg_read_data);
      #(PERIOD / 2);
    end
    $finish;
  end

endmodule
