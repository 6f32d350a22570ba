module pll_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cold_start,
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
  output logic [1:0]  gear,
  output logic [5:0]  found_band,
  output logic [7:0]  found_gain
);

  logic preset, released, run, window, handover, hold;
  logic search_start, search_done, search_load, calibration_done;
  logic [5:0] search_band;
  logic [7:0] calibration_code, start_fine, start_gain;
  logic [5:0] calibration_fraction, start_fraction;
  logic [20:0] ratio;

  // ratio as the modulator applies it, words below 16 taken as 16
  assign ratio = {n_int[4] ? n_int : 5'd16, n_frac};

  sequencer sequencer (
    .clk, .rst_n, .cold_start, .bbpd, .first_gear, .gear_length, .preset_length,
    .search_done, .calibration_done,
    .preset, .released, .run, .window, .handover, .hold, .search_start, .gear
  );

  band_search band_search (
    .clk, .rst_n, .start(search_start), .count, .ratio,
    .load(search_load), .band(search_band), .found(found_band), .done(search_done)
  );

  fine_gain fine_gain (
    .clk, .rst_n, .start(search_done), .count, .ratio, .default_gain(track_gain),
    .code(calibration_code), .fraction(calibration_fraction), .gain(found_gain),
    .done(calibration_done)
  );

  assign start_fine = cold_start ? calibration_code : preset_fine;
  assign start_fraction = cold_start ? calibration_fraction : preset_fraction;
  assign start_gain = cold_start ? found_gain : track_gain;

  loop_filter loop_filter (
    .clk, .rst_n, .preset, .preset_fine(start_fine), .preset_fraction(start_fraction), .run, .bbpd,
    .hold, .gear, .track_gain(start_gain), .window, .handover, .fine
  );

  modulator modulator (
    .clk, .rst_n, .released, .n_int, .n_frac, .dtc_gain, .p, .dtc_code, .div_rst
  );

  // band 63 is the slowest, which keeps the divider and counter in range out of reset
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      band <= 6'd63;
    else if (search_load)
      band <= search_band;
    else if (preset && !cold_start)
      band <= preset_band;
  end

endmodule
