module dtc_lms (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic               start,
  input  logic               tracking,
  input  logic [15:0]        n_frac,
  input  logic               bbpd,
  input  logic [15:0]        residue,
  input  logic [14:0]        square,
  input  logic [7:0]         port_gain,
  output logic [15:0]        gain,
  output logic signed [13:0] square_gain,
  output logic               calibrating,
  output logic               settled,
  output logic               saturated,
  output logic               unexcited,
  output logic               failed
);

  // G in 8.16 and H in signed 5.16 code units
  localparam int FRACTION = 16;
  localparam logic [23:0] GAIN_LOW = 24'd32 << FRACTION;
  localparam logic [23:0] GAIN_HIGH = 24'd255 << FRACTION;
  localparam logic signed [21:0] SQUARE_LOW = -(22'sd16 <<< FRACTION);
  localparam logic signed [21:0] SQUARE_HIGH = (22'sd16 <<< FRACTION) - 22'sd1;

  // mean of r (1 - r) over a uniform residue, 1/6 in 2^-16
  localparam logic signed [16:0] SQUARE_MEAN = 17'sd10923;

  // G steps by 1/2, 1/8 and once settled 1/32 of (1/2 - r), and H by 1
  // and once settled 1/4 of r (1 - r) - 1/6
  localparam int COARSE_SHIFT = 1;
  localparam int GAIN_SHIFT = 3;
  localparam int FINE_SHIFT = 5;
  localparam int SQUARE_SHIFT = 0;
  localparam int SQUARE_FINE_SHIFT = 2;

  // Stages are judged over spans in which the residue's top bit toggled at
  // least MIN_TOGGLES times, which takes a word at least 1/128 off an
  // integer. A stage ends on a span in which G moved less than its bound,
  // and the calibration settles on two successive spans in which neither
  // coefficient moved more than its bound.
  localparam int SPAN_CYCLES = 128;
  localparam int WINDOW_SPANS = 16;
  localparam int MIN_TOGGLES = 2;
  localparam int COARSE_MOVE_SHIFT = 6;
  localparam int GAIN_MOVE_SHIFT = 7;
  localparam logic [21:0] SQUARE_MOVE = 22'd1 << FRACTION;

  typedef enum logic [1:0] {COARSE, GAIN, BOTH, FINE} stage_t;

  stage_t             stage;
  logic [23:0]        gain_value, gain_mark;
  logic signed [21:0] square_value, square_mark;
  logic [15:0]        first_residue, paired_residue;
  logic [14:0]        first_square, paired_square;
  logic               fractional, half, excite, update, last_top, passed_once, excited;
  logic [6:0]         cycle;
  logic [4:0]         spans;
  logic [2:0]         toggles;
  logic               span_end, window_over, span_excited;

  assign fractional = (n_frac != 16'd0);

  // A word of one half visits two residues, which cannot tell H from G, so H is held there.
  assign half = (n_frac == 16'h8000);

  // a failed calibration holds its coefficients but still counts its excitation
  assign excite = enable && tracking && fractional;
  assign update = excite && !failed;
  assign span_end = enable && tracking && (cycle == 7'(SPAN_CYCLES - 1));
  assign window_over = (spans == 5'(WINDOW_SPANS));
  assign span_excited = (toggles == 3'(MIN_TOGGLES));

  // regressors of the code in force at the compare that bbpd decided
  logic signed [16:0] slope, bend;

  assign slope = 17'sd32768 - $signed({1'b0, paired_residue});
  assign bend = $signed({2'b00, paired_square}) - SQUARE_MEAN;

  // bbpd = 1: the divider edge came first, so a code too long for its
  // residue shows as a decision correlated with its regressor
  logic signed [25:0] gain_step, square_step, gain_next, square_next;

  assign gain_step = 26'(slope) >>> ((stage == COARSE) ? COARSE_SHIFT
                                    : (stage == FINE) ? FINE_SHIFT : GAIN_SHIFT);
  assign square_step = 26'(bend) >>> ((stage == FINE) ? SQUARE_FINE_SHIFT : SQUARE_SHIFT);
  assign gain_next = bbpd ? $signed({2'b00, gain_value}) - gain_step
                          : $signed({2'b00, gain_value}) + gain_step;
  assign square_next = (half || stage == COARSE || stage == GAIN) ? 26'(square_value)
                     : bbpd ? 26'(square_value) - square_step : 26'(square_value) + square_step;

  // movement over the span that ends at this edge
  logic [23:0]        gain_moved;
  logic [21:0]        square_moved;
  logic signed [22:0] square_difference;
  logic               gain_still, coarse_still, square_still;

  assign gain_moved = (gain_value > gain_mark) ? gain_value - gain_mark : gain_mark - gain_value;
  assign square_difference = 23'(square_value) - 23'(square_mark);
  assign square_moved = square_difference[22] ? 22'(-square_difference) : 22'(square_difference);
  assign coarse_still = gain_moved <= (gain_value >> COARSE_MOVE_SHIFT);
  assign gain_still = gain_moved <= (gain_value >> GAIN_MOVE_SHIFT);
  assign square_still = square_moved <= SQUARE_MOVE;

  assign gain = enable ? gain_value[23:8] : {port_gain, 8'd0};
  assign square_gain = enable ? square_value[21:8] : 14'sd0;
  assign failed = saturated || (window_over && !settled);
  assign unexcited = window_over && !excited;
  assign calibrating = enable && fractional && !settled && !failed;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first_residue <= '0;
      first_square <= '0;
      paired_residue <= '0;
      paired_square <= '0;
    end else begin
      first_residue <= residue;
      first_square <= square;
      paired_residue <= first_residue;
      paired_square <= first_square;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage <= COARSE;
      gain_value <= '0;
      square_value <= '0;
      gain_mark <= '0;
      square_mark <= '0;
      cycle <= '0;
      spans <= '0;
      toggles <= '0;
      last_top <= 1'b0;
      passed_once <= 1'b0;
      excited <= 1'b0;
      settled <= 1'b0;
      saturated <= 1'b0;
    end else if (start || !enable) begin
      stage <= COARSE;
      gain_value <= {port_gain, 16'd0};
      square_value <= '0;
      gain_mark <= {port_gain, 16'd0};
      square_mark <= '0;
      cycle <= '0;
      spans <= '0;
      toggles <= '0;
      last_top <= 1'b0;
      passed_once <= 1'b0;
      excited <= 1'b0;
      settled <= 1'b0;
      saturated <= 1'b0;
    end else begin
      if (update) begin
        if (gain_next > $signed({2'b00, GAIN_HIGH})) begin
          gain_value <= GAIN_HIGH;
          saturated <= 1'b1;
        end else if (gain_next < $signed({2'b00, GAIN_LOW})) begin
          gain_value <= GAIN_LOW;
          saturated <= 1'b1;
        end else begin
          gain_value <= gain_next[23:0];
        end

        if (square_next > 26'(SQUARE_HIGH)) begin
          square_value <= SQUARE_HIGH;
          saturated <= 1'b1;
        end else if (square_next < 26'(SQUARE_LOW)) begin
          square_value <= SQUARE_LOW;
          saturated <= 1'b1;
        end else begin
          square_value <= square_next[21:0];
        end

      end

      if (excite) begin
        last_top <= paired_residue[15];
        if (paired_residue[15] != last_top && !span_excited)
          toggles <= toggles + 3'd1;
      end

      if (enable && tracking)
        cycle <= cycle + 7'd1;

      // stage changes and the settling check at the end of each span
      if (span_end) begin
        gain_mark <= gain_value;
        square_mark <= square_value;
        toggles <= '0;
        if (!window_over)
          spans <= spans + 5'd1;
        if (span_excited) begin
          excited <= 1'b1;
          case (stage)
            COARSE: if (coarse_still) stage <= GAIN;
            GAIN:   if (gain_still) stage <= BOTH;
            BOTH: begin
              passed_once <= gain_still && square_still;
              if (passed_once && gain_still && square_still && !saturated) begin
                settled <= 1'b1;
                stage <= FINE;
              end
            end
            default: ;
          endcase
        end
      end
    end
  end

endmodule
