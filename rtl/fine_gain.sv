module fine_gain (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        start,
  input  logic [5:0]  count,
  input  logic [20:0] ratio,
  input  logic [11:0] default_gain,
  output logic [7:0]  code,
  output logic [5:0]  fraction,
  output logic [11:0] gain,
  output logic        done
);

  localparam logic [7:0] LOW_CODE = 8'd0;
  localparam logic [7:0] HIGH_CODE = 8'd255;
  localparam logic [7:0] MID_CODE = 8'd128;

  // middle of the chord, code 127.5 in 1/64 LSB
  localparam int CENTRE = 8160;

  // Each window holds WINDOW N.f / 2 counts, and either end of one can be a
  // count off, so the span between the codes is within two counts.
  localparam int WINDOW = 144;

  // The fine cell's gain falls linearly with the code: local gain at code c over
  // the chord is 1 + SHAPE (c - 127.5) / 128, in units of 2^-16 (-0.083, fitted
  // on settled transistor runs at tt, slow and fast). The same bend puts the
  // target SHAPE (127.5^2 - (c - 127.5)^2) / 256 codes off the chord's line.
  localparam int SHAPE = -5440;

  // Kp K_DCO / f = 5e-5 at the preset code, with the chord's K_DCO / f of
  // span / (255 WINDOW N.f / 2), gives track_gain (2^-12 LSB) of
  // 4096 x 5e-5 x 127.5 WINDOW N.f / (span shape), taken as GAIN_SCALE / 16
  // against the ratio word and the shape in 2^-16.
  localparam longint GAIN_SCALE = 60162;

  typedef enum logic [2:0] {IDLE, LOW, HIGH, LAUNCH, PLACE, SCALE, DONE} state_t;

  state_t      state;
  logic        last;
  logic [13:0] total, low_count, high_count;
  logic [11:0] measured_gain;
  logic [13:0] offset;
  logic        dividing_gain, dividing_offset;
  logic [15:0] preset;

  count_window #(.CYCLES(WINDOW), .WIDTH(14)) window (
    .clk, .rst_n, .restart(start || (state == LOW && last)), .count, .total, .last
  );

  // operands, from the two counts
  logic signed [14:0] span;
  logic signed [31:0] distance;
  logic [31:0]        distance_size;
  logic               valid;

  assign span = $signed({1'b0, high_count}) - $signed({1'b0, low_count});
  assign valid = !span[14] && (span > 15'sd2);

  // the target WINDOW N.f / 2 counts less the low count, in 2^-16 counts
  assign distance = $signed({11'd0, ratio} * 32'(WINDOW / 2)) - $signed({2'b00, low_count, 16'd0});
  assign distance_size = distance[31] ? 32'(-distance) : distance;

  // fine offset from code 0 in 1/64 LSB: 255 x 64 x distance / (2^16 span) = 255 distance / (1024 span)
  serial_divider #(.NUMERATOR(40), .DENOMINATOR(24), .QUOTIENT(14)) offset_divider (
    .clk, .rst_n, .start(state == LAUNCH),
    .numerator(40'(distance_size) * 40'd255), .denominator({span[13:0], 10'd0}),
    .quotient(offset), .busy(dividing_offset)
  );

  // the line's code moved by the bend to where the curve meets the target
  logic signed [16:0] linear, placed, from_centre;
  logic signed [63:0] bend;

  assign linear = distance[31] ? -$signed({3'b000, offset}) : $signed({3'b000, offset});
  assign from_centre = linear - 17'(CENTRE);
  assign bend = (from_centre > -17'(CENTRE) && from_centre < 17'(CENTRE))
              ? (64'(SHAPE) * (64'(CENTRE) * 64'(CENTRE) - 64'(from_centre) * 64'(from_centre))) >>> 30 : 64'sd0;
  assign placed = linear + 17'(bend);

  // A count that does not rise with the code by more than the two counts
  // that the windows can err by gives no gain, so the mid code and the
  // programmed track_gain are used instead.
  always_comb begin
    if (!valid)
      preset = {2'b00, MID_CODE, 6'd0};
    else if (placed < 0)
      preset = '0;
    else if (placed > 17'sd16383)
      preset = 16'd16383;
    else
      preset = 16'(placed);
  end

  // shape at the preset code in 2^-16, then the gain rounded to the nearest step
  logic signed [31:0] tilt;
  logic [16:0]        shape;
  logic [35:0]        scaled_span;

  assign tilt = 32'(SHAPE) * ($signed({16'd0, preset}) - 32'(CENTRE));
  assign shape = 17'(32'sd65536 + (tilt >>> 13));
  assign scaled_span = {18'd0, span[13:0], 4'd0} * 36'(shape);

  serial_divider #(.NUMERATOR(38), .DENOMINATOR(36), .QUOTIENT(12)) gain_divider (
    .clk, .rst_n, .start(state == PLACE && !dividing_offset),
    .numerator(38'(ratio) * 38'(GAIN_SCALE) + 38'(scaled_span >> 1)), .denominator(scaled_span),
    .quotient(measured_gain), .busy(dividing_gain)
  );

  assign done = (state == SCALE) && !dividing_gain;

  // the DCO takes code on the next edge, so it leads the state by one edge
  logic [7:0] step_code;

  always_comb begin
    case (state)
      IDLE:    step_code = start ? LOW_CODE : MID_CODE;
      DONE:    step_code = MID_CODE;
      LOW:     step_code = last ? HIGH_CODE : LOW_CODE;
      default: step_code = HIGH_CODE;
    endcase
  end

  // a restart's search runs at the mid code again
  assign code = (state == DONE && !clear) ? preset[13:6] : step_code;
  assign fraction = (state == DONE && !clear) ? preset[5:0] : 6'd0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      low_count <= '0;
      high_count <= '0;
      gain <= '0;
    end else if (clear) begin
      state <= IDLE;
    end else begin
      case (state)
        IDLE:
          if (start) state <= LOW;
        LOW:
          if (last) begin
            low_count <= total;
            state <= HIGH;
          end
        HIGH:
          if (last) begin
            high_count <= total;
            state <= LAUNCH;
          end
        LAUNCH:
          state <= PLACE;
        PLACE:
          if (!dividing_offset) state <= SCALE;
        SCALE:
          if (done) begin
            if (!valid)
              gain <= default_gain;
            else
              gain <= (measured_gain == 12'd0) ? 12'd1 : measured_gain;
            state <= DONE;
          end
        default:
          if (start) state <= LOW;
      endcase
    end
  end

endmodule
