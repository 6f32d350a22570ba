`timescale 1ps/1ps

module pll_cosim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       bbpd,
  input  logic [5:0] count,
  output logic [5:0]  band,
  output logic [7:0]  fine,
  output logic [3:0]  unary,
  output logic [3:0]  p,
  output logic [7:0]  dtc_code,
  output logic        div_rst,
  output logic [1:0]  gear,
  output logic [13:0] word
);

  logic [4:0]  n_int = 5'd18;
  logic [15:0] n_frac = 16'd0;
  logic [7:0]  dtc_gain = 8'd128;
  logic [5:0]  preset_band = 6'd32;
  logic [7:0]  preset_fine = 8'd128;
  logic [5:0]  preset_fraction = 6'd0;
  logic [7:0]  preset_length = 8'd16;
  logic [11:0] track_gain = 12'd512;
  logic [1:0]  first_gear = 2'd1;
  logic [7:0]  gear_length = 8'd32;
  logic        cold_start = 1'b0;
  logic        calibrate = 1'b0;

  // test only: an upset of the band register by flip_mask just after reference edge flip_at,
  // counted from the release of reset, and a log line at each lock, loss and restart
  integer      flip_at = -1;
  integer      flip_mask = 0;
  integer      events = 0;
  integer      edge_count = 0;
  logic        locked_before = 1'b0;

  // test only: N.f written through the register port (N_FRAC after edge write_at, N_INT after
  // the next), and registers 6 to 11 read through it after every report-th edge, each read logged
  integer      write_at = -1;
  integer      write_int = 0;
  integer      write_frac = 0;
  integer      report = 0;
  integer      reading = 0;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_address = 4'd0;
  logic [15:0] reg_write_data = 16'd0;
  logic [15:0] reg_read_data;

  // registers from plusargs, so one compiled image serves every bench
  initial begin
    integer value;
    if ($value$plusargs("nint=%d", value)) n_int = value[4:0];
    if ($value$plusargs("nfrac=%d", value)) n_frac = value[15:0];
    if ($value$plusargs("gain=%d", value)) dtc_gain = value[7:0];
    if ($value$plusargs("band=%d", value)) preset_band = value[5:0];
    if ($value$plusargs("fine=%d", value)) preset_fine = value[7:0];
    if ($value$plusargs("fraction=%d", value)) preset_fraction = value[5:0];
    if ($value$plusargs("preset=%d", value)) preset_length = value[7:0];
    if ($value$plusargs("kp=%d", value)) track_gain = value[11:0];
    if ($value$plusargs("gear=%d", value)) first_gear = value[1:0];
    if ($value$plusargs("length=%d", value)) gear_length = value[7:0];
    if ($value$plusargs("cold=%d", value)) cold_start = value[0];
    if ($value$plusargs("lms=%d", value)) calibrate = value[0];
    if ($value$plusargs("flip_at=%d", value)) flip_at = value;
    if ($value$plusargs("flip_mask=%d", value)) flip_mask = value;
    if ($value$plusargs("events=%d", value)) events = value;
    if ($value$plusargs("write_at=%d", value)) write_at = value;
    if ($value$plusargs("write_int=%d", value)) write_int = value;
    if ($value$plusargs("write_frac=%d", value)) write_frac = value;
    if ($value$plusargs("report=%d", value)) report = value;
  end

  logic [5:0] band_core;
  logic [7:0] fine_core, code_core;
  logic [3:0] unary_core;
  logic [3:0] p_core;
  logic       div_rst_core;
  logic [1:0] gear_core;

  pll_logic logic_core (
    .clk, .rst_n, .cold_start, .bbpd, .count, .n_int, .n_frac, .dtc_gain, .calibrate,
    .preset_band, .preset_fine, .preset_fraction, .preset_length, .track_gain, .first_gear,
    .gear_length,
    .reg_write, .reg_address, .reg_write_data, .reg_read_data, .locked(),
    .band(band_core), .fine(fine_core), .unary(unary_core), .p(p_core), .dtc_code(code_core),
    .div_rst(div_rst_core), .gear(gear_core), .found_band(), .found_gain()
  );

  // The flipped value is taken before the force, because a forced expression of the register
  // itself would follow its own result. After the release the register keeps it until the logic
  // writes the band again.
  logic [5:0] flipped;

  always @(posedge clk) begin
    if (rst_n) begin
      edge_count = edge_count + 1;
      if (events != 0 && logic_core.locked !== locked_before)
        $display("pll_cosim: edge %0d %s", edge_count, logic_core.locked ? "lock" : "unlock");
      if (events != 0 && logic_core.loss)
        $display("pll_cosim: edge %0d loss", edge_count);
      if (events != 0 && logic_core.timeout)
        $display("pll_cosim: edge %0d timeout", edge_count);
      locked_before = logic_core.locked;
      if (edge_count == flip_at) begin
        #5 flipped = logic_core.band_register ^ flip_mask[5:0];
        force logic_core.band_register = flipped;
        #1 release logic_core.band_register;
      end
    end
  end

  // The port is driven 5 ps after each edge, so the edge after takes it. read_data then holds the
  // register addressed before that edge.
  always @(posedge clk) begin
    #5;
    if (rst_n && write_at >= 0 && (edge_count == write_at || edge_count == write_at + 1)) begin
      reg_write = 1'b1;
      reg_address = (edge_count == write_at) ? 4'd0 : 4'd1;
      reg_write_data = (edge_count == write_at) ? write_frac[15:0] : write_int[15:0];
      reading = 0;
    end else if (rst_n) begin
      reg_write = 1'b0;
      if (reading != 0) begin
        $display("pll_cosim: edge %0d read %0d %0d", edge_count, reading, reg_read_data);
        reading = (reading == 11) ? 0 : reading + 1;
      end else if (report > 0 && edge_count % report == 0) begin
        reading = 6;
      end
      reg_address = reading[3:0];
    end
  end

  // Outputs follow the clock by 40 ps, about a flip-flop's clock to output.
  // With none, each output event fell on the input event that caused it and
  // the analog step collapsed at a kit buffer fed from the bridge.
  assign #40 band = band_core;
  assign #40 fine = fine_core;
  assign #40 unary = unary_core;
  assign #40 p = p_core;
  assign #40 dtc_code = code_core;
  assign #40 div_rst = div_rst_core;
  assign #40 gear = gear_core;

  // the loop filter's word before its dither, code and six fraction bits, so
  // a bench can see the direction of each correction
  assign #40 word = logic_core.loop_filter.output_value[24:11];

endmodule
