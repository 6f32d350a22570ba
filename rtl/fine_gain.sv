module fine_gain (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        start,
  input  logic [5:0]  count,
  input  logic [20:0] ratio,
  input  logic [7:0]  default_gain,
  output logic [7:0]  code,
  output logic [5:0]  fraction,
  output logic [7:0]  gain,
  output logic        done
);

  localparam logic [7:0] LOW_CODE = 8'd32;
  localparam logic [7:0] HIGH_CODE = 8'd224;
  localparam logic [7:0] MID_CODE = 8'd128;

  // Kp K_DCO / f = 5e-5, with K_DCO / f = (high - low) / (192 mid) and mid = (high + low) / 2,
  // gives track_gain = 64 Kp = 0.3072 (high + low) / (high - low), taken as 1258 / 4096
  localparam int GAIN_SCALE = 1258;

  typedef enum logic [2:0] {IDLE, LOW, HIGH, LAUNCH, DIVIDE, DONE} state_t;

  state_t      state;
  logic        last;
  logic [10:0] total, low_count, high_count;
  logic [7:0]  measured_gain;
  logic [13:0] offset;
  logic        dividing_gain, dividing_offset;
  logic [15:0] preset;

  count_window #(.CYCLES(32), .WIDTH(11)) window (
    .clk, .rst_n, .restart(start || (state == LOW && last)), .count, .total, .last
  );

  // operands, from the two counts
  logic signed [11:0] span;
  logic signed [24:0] distance;
  logic [24:0]        distance_size;
  logic               valid;

  assign span = $signed({1'b0, high_count}) - $signed({1'b0, low_count});
  assign valid = !span[11] && (span != 0);

  // a 32-cycle window holds 16 N.f counts, so the target x 2^12 is N.f x 2^16
  assign distance = $signed({4'd0, ratio}) - $signed({2'b00, low_count, 12'd0});
  assign distance_size = distance[24] ? 25'(-distance) : distance;

  // fine offset from code 32 in 1/64 LSB: 192 x 64 x distance / (4096 span) = 3 distance / span
  serial_divider #(.NUMERATOR(27), .DENOMINATOR(11), .QUOTIENT(14)) offset_divider (
    .clk, .rst_n, .start(state == LAUNCH),
    .numerator(27'(distance_size) * 27'd3), .denominator(span[10:0]),
    .quotient(offset), .busy(dividing_offset)
  );

  // rounded to the nearest gain step
  serial_divider #(.NUMERATOR(25), .DENOMINATOR(23), .QUOTIENT(8)) gain_divider (
    .clk, .rst_n, .start(state == LAUNCH),
    .numerator(25'({1'b0, low_count} + {1'b0, high_count}) * 25'(GAIN_SCALE) + 25'({span[10:0], 11'd0})),
    .denominator({span[10:0], 12'd0}),
    .quotient(measured_gain), .busy(dividing_gain)
  );

  logic signed [16:0] placed;

  assign placed = distance[24] ? 17'sd2048 - $signed({3'b000, offset})
                               : 17'sd2048 + $signed({3'b000, offset});

  // A count that does not rise with the code gives no gain, so the mid code
  // and the programmed track_gain are used instead.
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

  assign done = (state == DIVIDE) && !dividing_gain && !dividing_offset;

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
          state <= DIVIDE;
        DIVIDE:
          if (done) begin
            if (!valid)
              gain <= default_gain;
            else
              gain <= (measured_gain == 8'd0) ? 8'd1 : measured_gain;
            state <= DONE;
          end
        default:
          if (start) state <= LOW;
      endcase
    end
  end

endmodule
