module pll_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bbpd,
  input  logic [5:0]  count,
  input  logic [4:0]  n_int,
  input  logic [15:0] n_frac,
  input  logic [7:0]  dtc_gain,
  input  logic [5:0]  preset_band,
  input  logic [7:0]  preset_fine,
  input  logic [5:0]  preset_fraction,
  input  logic [7:0]  preset_length,
  input  logic [7:0]  track_gain,
  input  logic [1:0]  first_gear,
  input  logic [7:0]  gear_length,
  output logic [5:0]  band,
  output logic [7:0]  fine,
  output logic [3:0]  p,
  output logic [7:0]  dtc_code,
  output logic        div_rst,
  output logic [1:0]  gear
);

  logic preset, released, run, window, handover;

  sequencer sequencer (
    .clk, .rst_n, .first_gear, .gear_length, .preset_length,
    .preset, .released, .run, .window, .handover, .gear
  );

  loop_filter loop_filter (
    .clk, .rst_n, .preset, .preset_fine, .preset_fraction, .run, .bbpd, .gear, .track_gain,
    .window, .handover, .fine
  );

  modulator modulator (
    .clk, .rst_n, .released, .n_int, .n_frac, .dtc_gain, .p, .dtc_code, .div_rst
  );

  // band 63 is the slowest, which keeps the divider and counter in range out of reset
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      band <= 6'd63;
    else if (preset)
      band <= preset_band;
  end

endmodule
