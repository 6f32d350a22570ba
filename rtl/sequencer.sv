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
  output logic       handover,
  output logic       hold,
  output logic       search_start,
  output logic [1:0] gear
);

  localparam logic [7:0] MEAN_CYCLES = 8'd16;

  // the first two decisions after the release come from a divider still in reset
  localparam logic [7:0] SETTLE_CYCLES = 8'd2;

  localparam logic [7:0] BIAS_CYCLES = 8'd64;
  localparam logic [7:0] COLD_GEAR_CYCLES = 8'd64;
  localparam logic [7:0] WARM_GEAR_CYCLES = 8'd32;

  // tracking cycles a warm restart has to lock before a full restart follows
  localparam logic [7:0] WARM_TRACK_CYCLES = 8'd255;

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
  logic       holding, sign_known, sign, restart, stalled;

  always_comb begin
    if (cold_start || start_kind == FULL_START)
      length = COLD_GEAR_CYCLES;
    else if (start_kind == WARM_START)
      length = WARM_GEAR_CYCLES;
    else
      length = (gear_length < MEAN_CYCLES) ? MEAN_CYCLES : gear_length;
  end

  assign preset_cycles = (preset_length == 8'd0) ? 8'd1 : preset_length;

  assign released = (state == SETTLING) || (state == RUNNING);
  assign presetting = (state == PRESETTING);
  assign load = !released && (state != TESTING);
  assign freeze = (state == TESTING);
  assign full = cold_start || (start_kind == FULL_START);
  assign test = run && loss && !rail_loss && !restart;
  assign run = (state == RUNNING);
  assign window = run && (gear != 2'd3) && (cycle >= length - MEAN_CYCLES);
  assign handover = run && (gear != 2'd3) && (cycle == length - 8'd1);
  assign search_start = ((state == BIASING) && (cycle == BIAS_CYCLES - 8'd1))
                     || (state == RESTARTING);

  // A write of N.f restarts from the band search, except in the bias settle,
  // whose search reads the new word anyway.
  assign restart = word_written && (state != BIASING) && !(presetting && cold_start);

  // A warm test passes an exhausted band when the loss was not seen at the
  // rail, so a warm restart that does not lock is followed by a full one.
  assign stalled = run && (gear == 2'd3) && (start_kind == WARM_START)
                && (cycle == WARM_TRACK_CYCLES) && !locked;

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
    end else if (restart || stalled || (run && rail_loss)) begin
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
          end else if (gear != 2'd3
                       || (start_kind == WARM_START && cycle != WARM_TRACK_CYCLES)) begin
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

endmodule
