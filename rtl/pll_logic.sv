module pll_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cold_start,
  input  logic        bbpd,
  input  logic [5:0]  count,
  input  logic [4:0]  n_int,
  input  logic [15:0] n_frac,
  input  logic [7:0]  dtc_gain,
  input  logic        calibrate,
  input  logic [5:0]  preset_band,
  input  logic [7:0]  preset_fine,
  input  logic [5:0]  preset_fraction,
  input  logic [7:0]  preset_length,
  input  logic [11:0] track_gain,
  input  logic [1:0]  first_gear,
  input  logic [7:0]  gear_length,
  input  logic        reg_write,
  input  logic [3:0]  reg_address,
  input  logic [15:0] reg_write_data,
  output logic [15:0] reg_read_data,
  output logic [5:0]  band,
  output logic [7:0]  fine,
  output logic [3:0]  unary,
  output logic [3:0]  p,
  output logic [7:0]  dtc_code,
  output logic        div_rst,
  output logic [1:0]  gear,
  output logic        locked,
  output logic [5:0]  found_band,
  output logic [11:0] found_gain
);

  logic presetting, load, freeze, full, released, run, window, handover, hold;
  logic search_start, search_done, search_load, calibration_done, calibrated;
  logic test, tested, passed, loss, rail_loss, rail, checking, overridden, timeout;
  logic climbing, tracking_integral, long_mean, counted;
  logic [1:0]  filter_gear, ladder_gear;
  logic word_written, band_override, fine_override, code_override;
  logic [4:0]  word_int;
  logic [15:0] word_frac;
  logic [5:0]  search_band, home_band, band_register, override_band;
  logic [7:0]  calibration_code, start_fine, fine_value, code_value;
  logic [3:0]  unary_value;
  logic [11:0] start_gain;
  logic [7:0]  override_fine, override_code;
  logic [5:0]  calibration_fraction, start_fraction;
  logic [20:0] ratio;
  logic [15:0] residue, calibrated_gain;
  logic [14:0] square;
  logic signed [13:0] square_gain;
  logic calibrating, settled, saturated, unexcited, cal_fail, loop_locked, gain_trusted;
  logic tracking;

  regs regs (
    .clk, .rst_n, .write(reg_write), .address(reg_address), .write_data(reg_write_data),
    .read_data(reg_read_data), .strap_n_int(n_int), .strap_n_frac(n_frac), .locked,
    .running(run), .loss, .rail_loss, .timeout, .found_band, .found_gain, .calibrate,
    .cal_fail, .settled, .saturated, .unexcited, .calibrated_gain, .square_gain,
    .n_int(word_int), .n_frac(word_frac), .word_written, .band_override, .fine_override,
    .code_override, .override_band, .override_fine, .override_code
  );

  // ratio as the modulator applies it, words below 16 taken as 16
  assign ratio = {word_int[4] ? word_int : 5'd16, word_frac};

  sequencer sequencer (
    .clk, .rst_n, .cold_start, .bbpd, .first_gear, .gear_length, .preset_length,
    .search_done, .calibration_done, .loss, .rail_loss, .locked(loop_locked), .word_written, .overridden,
    .tested, .passed, .waiting(calibrating && tracking), .presetting, .load, .freeze, .full, .test, .released, .run, .window, .long_mean,
    .handover, .hold, .search_start, .timeout, .gear
  );

  // a warm restart tests the band last found, or preset_band before any search
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      calibrated <= 1'b0;
    else if (calibration_done)
      calibrated <= 1'b1;
  end

  assign home_band = (cold_start || calibrated) ? found_band : preset_band;

  band_search band_search (
    .clk, .rst_n, .start(search_start), .test, .test_band(home_band), .count, .ratio,
    .load(search_load), .band(search_band), .found(found_band), .done(search_done), .tested,
    .passed
  );

  fine_gain fine_gain (
    .clk, .rst_n, .clear(search_start), .start(search_done), .count, .ratio,
    .default_gain(track_gain), .code(calibration_code), .fraction(calibration_fraction),
    .gain(found_gain), .done(calibration_done)
  );

  assign start_fine = full ? calibration_code : preset_fine;
  assign start_fraction = full ? calibration_fraction : preset_fraction;
  assign start_gain = (cold_start || calibrated) ? found_gain : track_gain;

  // A run of one sign in tracking is taken as a phase hit, and the gain
  // climbs by run length; track_gain 0 keeps the loop open.
  phase_ladder phase_ladder (
    .clk, .rst_n, .enable(run && gear == 2'd3 && start_gain != '0), .locked(loop_locked), .bbpd,
    .active(climbing),
    .gear(ladder_gear), .tracking_integral
  );

  assign filter_gear = climbing ? ladder_gear : gear;

  loop_filter loop_filter (
    .clk, .rst_n, .preset(load), .freeze, .save(counted), .restore(test), .preset_fine(start_fine),
    .preset_fraction(start_fraction), .run, .bbpd, .hold, .gear(filter_gear),
    .tracking_integral, .track_gain(start_gain), .window, .long_mean, .handover, .fine(fine_value),
    .unary(unary_value), .rail
  );

  modulator modulator (
    .clk, .rst_n, .released, .n_int(word_int), .n_frac(word_frac), .gain(calibrated_gain),
    .square_gain, .p, .dtc_code(code_value), .div_rst, .residue, .square
  );

  // A full start reloads G from dtc_gain. The calibration runs in tracking,
  // ladder climbs included, and keeps its coefficients through a warm restart.
  assign tracking = run && gear == 2'd3 && !overridden;

  dtc_lms dtc_lms (
    .clk, .rst_n, .enable(calibrate), .start(load), .tracking, .n_frac(word_frac), .bbpd,
    .residue, .square, .port_gain(dtc_gain), .gain(calibrated_gain), .square_gain,
    .calibrating, .settled, .saturated, .unexcited, .failed(cal_fail)
  );

  // counts checked from gear 1 on, lock declared in tracking, and neither behind an override
  assign overridden = band_override || fine_override || code_override;
  assign checking = run && (gear != 2'd0) && !overridden;

  lock_detect lock_detect (
    .clk, .rst_n, .enable(checking), .tracking(gear == 2'd3), .handover, .bbpd, .count,
    .ratio, .rail, .locked(loop_locked), .passed(counted), .loss, .rail_loss
  );

  // Lock is reported only with a gain that the calibration has settled
  // and never saturated, or where the gain is not in use. The loop itself
  // runs on, and its own lock still holds off the watchdog, because a
  // restart cannot mend a DTC that is out of range.
  assign gain_trusted = !calibrate || (word_frac == 16'd0) || (settled && !saturated);
  assign locked = loop_locked && gain_trusted;

  // band 63 is the slowest, which keeps the divider and counter in range out of reset
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      band_register <= 6'd63;
    else if (search_load)
      band_register <= search_band;
    else if (presetting && !cold_start)
      band_register <= preset_band;
  end

  assign band = band_override ? override_band : band_register;
  // an override code is the binary code with the cells at their mid count
  assign fine = fine_override ? override_fine : fine_value;
  assign unary = fine_override ? 4'b0011 : unary_value;
  assign dtc_code = code_override ? override_code : code_value;

endmodule
