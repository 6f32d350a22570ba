module loop_filter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        preset,
  input  logic        freeze,
  input  logic        save,
  input  logic        restore,
  input  logic [7:0]  preset_fine,
  input  logic [5:0]  preset_fraction,
  input  logic        run,
  input  logic        bbpd,
  input  logic        hold,
  input  logic [1:0]  gear,
  input  logic        tracking_integral,
  input  logic [11:0] track_gain,
  input  logic        window,
  input  logic        long_mean,
  input  logic        handover,
  output logic [7:0]  fine,
  output logic [7:0]  unary,
  output logic        rail
);

  // track_gain is in 2^-12 LSB and Ki = Kp / 32, so 17 fraction bits hold both exactly
  localparam int FRACTION = 17;
  localparam int WIDTH = 8 + FRACTION;
  localparam logic [WIDTH-1:0] TOP = {WIDTH{1'b1}};

  // Eight unit cells of one code each, thermometer coded, beside the binary code, and MID of
  // them on wherever the binary code alone gives the code. The binary code moves only when the
  // integrator leaves it by more than WINDOW codes, and then to the integrator's nearest code,
  // so a limit cycle about a boundary needs 1.5 codes of integrator swing to move it back.
  localparam int CELLS = 8;
  localparam int MID = 4;
  localparam int WINDOW = 2;
  localparam logic [7:0] MID_CELLS = 8'h0f;

  logic [WIDTH-1:0] integral, saved, older;
  logic [WIDTH+4:0] window_sum;
  logic [5:0]       dither;

  // gains in units of 2^-17 fine LSB
  logic [WIDTH-1:0] kp, ki, track_kp, track_ki;

  assign track_kp = WIDTH'(track_gain) << (FRACTION - 12);
  assign track_ki = WIDTH'(track_gain);

  always_comb begin
    case (gear)
      2'd0: begin kp = WIDTH'(48) << FRACTION; ki = WIDTH'(3) << (FRACTION - 1);  end
      2'd1: begin kp = WIDTH'(6) << FRACTION;  ki = WIDTH'(3) << (FRACTION - 4);  end
      2'd2: begin kp = WIDTH'(1) << FRACTION;  ki = WIDTH'(1) << (FRACTION - 5);  end
      default: begin kp = track_kp; ki = track_ki; end
    endcase
    if (tracking_integral)
      ki = track_ki;
  end

  function automatic logic [WIDTH-1:0] clamp(input logic signed [WIDTH+2:0] value);
    if (value < 0)
      return '0;
    else if (value > $signed({3'b000, TOP}))
      return TOP;
    else
      return value[WIDTH-1:0];
  endfunction

  // bbpd = 1: divider edge first, DCO fast, so the error is negative
  logic signed [WIDTH+2:0] ki_step, kp_step;
  logic [WIDTH-1:0] integral_next, output_value;

  assign ki_step = bbpd ? -$signed({3'b000, ki}) : $signed({3'b000, ki});
  assign kp_step = bbpd ? -$signed({3'b000, kp}) : $signed({3'b000, kp});

  // the integrator's whole code at either end; the last fraction of a code
  // would take hundreds of cycles to fill at the tracking Ki
  assign rail = (integral[WIDTH-1:FRACTION] == '0) || (integral[WIDTH-1:FRACTION] == '1);

  assign integral_next = hold ? integral : clamp($signed({3'b000, integral}) + ki_step);
  assign output_value = clamp($signed({3'b000, integral_next}) + kp_step);

  // first-order dither of the six bits below the code
  logic [6:0] dither_sum;
  logic [8:0] fine_sum;
  logic [WIDTH+4:0] mean_sum;

  assign dither_sum = {1'b0, dither} + {1'b0, output_value[FRACTION-1 -: 6]};
  assign fine_sum = {1'b0, output_value[WIDTH-1:FRACTION]} + {8'd0, dither_sum[6]};

  // split of the dithered code between the held binary code and the cells; where the
  // cells run out (gears 0 and 1) the binary code takes the rest
  logic [7:0]               code, coarse, coarse_next, binary;
  logic [8:0]               nearest;
  logic signed [WIDTH+2:0]  residue;
  logic signed [9:0]        offset;
  logic [3:0]               count;
  logic [7:0]               cells;

  assign code = fine_sum[8] ? 8'hff : fine_sum[7:0];
  assign residue = $signed({3'b000, integral_next}) - $signed({3'b000, coarse, {FRACTION{1'b0}}});
  assign nearest = {1'b0, integral_next[WIDTH-1:FRACTION]} + {8'd0, integral_next[FRACTION-1]};
  assign coarse_next = (residue > (WINDOW <<< FRACTION) || residue < -(WINDOW <<< FRACTION))
                     ? (nearest[8] ? 8'hff : nearest[7:0]) : coarse;

  assign offset = $signed({2'b00, code}) - $signed({2'b00, coarse_next}) + 10'(MID);
  assign count = (offset < 0) ? 4'd0 : (offset > CELLS) ? 4'(CELLS) : offset[3:0];
  assign binary = 8'(code + 8'(MID) - 8'(count));

  logic [CELLS:0] thermometer;

  assign thermometer = (CELLS + 1)'(1) << count;
  assign cells = CELLS'(thermometer - 1'b1);

  // A handover loads the mean of the whole output, proportional term
  // included, because the integrator's own mean sits off centre by the
  // limit cycle's swing.
  assign mean_sum = window_sum + {5'd0, output_value};

  // The integrator is saved at the end of each 64-cycle count that passes.
  // A warm restart takes it back to the older of the last two, because the
  // count that failed may have run the integrator far after an upset, and
  // the one before it may hold the upset's first cycles.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      saved <= '0;
      older <= '0;
    end else if (preset && !freeze) begin
      saved <= {preset_fine, preset_fraction, {(FRACTION - 6){1'b0}}};
      older <= {preset_fine, preset_fraction, {(FRACTION - 6){1'b0}}};
    end else if (save) begin
      saved <= integral;
      older <= saved;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integral <= '0;
      window_sum <= '0;
      dither <= '0;
      coarse <= '0;
      fine <= '0;
      unary <= MID_CELLS;
    end else if (restore) begin
      integral <= older;
    end else if (freeze) begin
      window_sum <= '0;
      dither <= '0;
      coarse <= integral[WIDTH-1:FRACTION];
      fine <= integral[WIDTH-1:FRACTION];
      unary <= MID_CELLS;
    end else if (preset) begin
      integral <= {preset_fine, preset_fraction, {(FRACTION - 6){1'b0}}};
      window_sum <= '0;
      dither <= '0;
      coarse <= preset_fine;
      fine <= preset_fine;
      unary <= MID_CELLS;
    end else if (run) begin
      dither <= dither_sum[5:0];
      coarse <= coarse_next;
      fine <= binary;
      unary <= cells;
      if (handover) begin
        integral <= long_mean ? mean_sum[WIDTH+4:5] : mean_sum[WIDTH+3:4];
        window_sum <= '0;
      end else begin
        integral <= integral_next;
        if (window)
          window_sum <= mean_sum;
      end
    end
  end

endmodule
