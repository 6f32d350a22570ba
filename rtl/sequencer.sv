module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cold_start,
  input  logic       bbpd,
  input  logic [1:0] first_gear,
  input  logic [7:0] gear_length,
  input  logic [7:0] preset_length,
  input  logic       search_done,
  input  logic       calibration_done,
  input  logic       loss,
  input  logic       rail_loss,
  input  logic       locked,
  input  logic       word_written,
  input  logic       overridden,
  input  logic       tested,
  input  logic       passed,
  output logic       presetting,
  output logic       load,
  output logic       freeze,
  output logic       full,
  output logic       test,
  output logic       released,
  output logic       run,
  output logic       window,
  output logic       long_mean,
  output logic       handover,
  output logic       hold,
  output logic       search_start,
  output logic       timeout,
  output logic [1:0] gear
);

  localparam logic [7:0] MEAN_CYCLES = 8'd16;

  // the first two decisions after the release come from a divider still in reset
  localparam logic [7:0] SETTLE_CYCLES = 8'd2;

  localparam logic [7:0] BIAS_CYCLES = 8'd64;
  localparam logic [7:0] GEAR_CYCLES = 8'd48;

  // Cycles from the start of a start to a declared lock, past which the
  // watchdog restarts from the band search. A cold start declares lock from
  // edge 754, and a warm restart reaches tracking 116 cycles after its loss.
  localparam logic [10:0] START_CYCLES = 11'd1024;
  localparam logic [10:0] WARM_CYCLES = 11'd384;

  typedef enum logic [3:0] {
    PRESETTING, SETTLING, RUNNING, BIASING, SEARCHING, CALIBRATING, LOADING, RESTARTING, TESTING
  } state_t;

  // gear timing and the hold follow the last start: the preset path, a cold
  // start or full restart, or a warm restart
  typedef enum logic [1:0] {PRESET_START, FULL_START, WARM_START} start_t;

  state_t     state;
  start_t     start_kind;
  logic [7:0] cycle;
  logic [7:0] length, preset_cycles;
  logic        holding, sign_known, sign, restart, escalate;
  logic [10:0] waited, limit;

  always_comb begin
    if (cold_start || start_kind != PRESET_START)
      length = GEAR_CYCLES;
    else
      length = (gear_length < MEAN_CYCLES) ? MEAN_CYCLES : gear_length;
  end

  assign preset_cycles = (preset_length == 8'd0) ? 8'd1 : preset_length;

  assign released = (state == SETTLING) || (state == RUNNING);
  assign presetting = (state == PRESETTING);
  assign load = !released && (state != TESTING);
  assign freeze = (state == TESTING);
  assign full = cold_start || (start_kind == FULL_START);
  assign test = run && loss && !rail_loss && !restart && !timeout && !escalate;
  assign run = (state == RUNNING);
  // The handover's mean spans the gear's last 32 cycles, or 16 in a shorter
  // gear, because the limit cycle's phase at either end of the span sets its
  // error: 16 cycles of gear 0 handed gear 1 up to 7 codes.
  assign long_mean = (length >= 8'd32);

  assign window = run && (gear != 2'd3) && (cycle >= length - (long_mean ? 8'd32 : MEAN_CYCLES));
  assign handover = run && (gear != 2'd3) && (cycle == length - 8'd1);
  assign search_start = ((state == BIASING) && (cycle == BIAS_CYCLES - 8'd1))
                     || (state == RESTARTING);

  // A write of N.f restarts from the band search, except in the bias settle,
  // whose search reads the new word anyway.
  assign restart = word_written && (state != BIASING) && !(presetting && cold_start);

  // A warm test passes an exhausted band when the loss was not seen at the
  // rail, so a loss or a time-out before a warm restart has locked is
  // followed by a full restart.
  assign escalate = run && loss && (start_kind == WARM_START) && !locked;
  assign limit = (start_kind == WARM_START) ? WARM_CYCLES : START_CYCLES;
  assign timeout = !locked && !overridden && (waited == limit - 11'd1);

  // After a cold start or a restart the integrator is held from the release
  // until the detector first changes sign. The first gear's handover ends the hold as well,
  // because an error beyond gear 0's pull-in never changes sign and would
  // otherwise stay held for good.
  assign hold = run && holding && (!sign_known || bbpd == sign);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= PRESETTING;
      start_kind <= PRESET_START;
      cycle <= '0;
      gear <= '0;
    end else if (restart || timeout || escalate || (run && rail_loss)) begin
      state <= RESTARTING;
      start_kind <= FULL_START;
      cycle <= '0;
      gear <= '0;
    end else if (test) begin
      // the band last found is counted with the integrator frozen
      state <= TESTING;
      start_kind <= WARM_START;
      cycle <= '0;
      gear <= 2'd1;
    end else begin
      case (state)
        PRESETTING: begin
          gear <= first_gear;
          if (cold_start) begin
            // this cycle is the first of the bias settle
            state <= BIASING;
            start_kind <= FULL_START;
            cycle <= 8'd1;
            gear <= '0;
          end else if (cycle == preset_cycles - 8'd1) begin
            state <= SETTLING;
            cycle <= '0;
          end else begin
            cycle <= cycle + 8'd1;
          end
        end

        BIASING: begin
          if (search_start) begin
            state <= SEARCHING;
            cycle <= '0;
          end else begin
            cycle <= cycle + 8'd1;
          end
        end

        SEARCHING:
          if (search_done) state <= CALIBRATING;

        CALIBRATING:
          if (calibration_done) state <= LOADING;

        LOADING:
          state <= SETTLING;

        RESTARTING:
          state <= SEARCHING;

        TESTING:
          if (passed) begin
            state <= SETTLING;
          end else if (tested) begin
            state <= RESTARTING;
            start_kind <= FULL_START;
            gear <= '0;
          end

        SETTLING: begin
          if (cycle == SETTLE_CYCLES - 8'd1) begin
            state <= RUNNING;
            cycle <= '0;
          end else begin
            cycle <= cycle + 8'd1;
          end
        end

        default: begin
          if (handover) begin
            gear <= gear + 2'd1;
            cycle <= '0;
          end else if (gear != 2'd3) begin
            cycle <= cycle + 8'd1;
          end
        end
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      holding <= 1'b0;
      sign_known <= 1'b0;
      sign <= 1'b0;
    end else if (state == SETTLING) begin
      holding <= (start_kind != PRESET_START);
      sign_known <= 1'b0;
    end else if (run && holding) begin
      sign <= bbpd;
      sign_known <= 1'b1;
      if ((sign_known && bbpd != sign) || handover)
        holding <= 1'b0;
    end
  end

  // start watchdog, restarted by every start and held while locked or overridden
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      waited <= '0;
    else if (locked || overridden || restart || timeout || escalate || (run && rail_loss) || test)
      waited <= '0;
    else
      waited <= waited + 11'd1;
  end

endmodule
