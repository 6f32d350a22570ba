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
  output logic       preset,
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

  typedef enum logic [2:0] {
    PRESETTING, SETTLING, RUNNING, BIASING, SEARCHING, CALIBRATING, LOADING
  } state_t;

  state_t     state;
  logic [7:0] cycle;
  logic [7:0] length, preset_cycles;
  logic       holding, sign_known, sign;

  assign length = cold_start ? COLD_GEAR_CYCLES
                : (gear_length < MEAN_CYCLES) ? MEAN_CYCLES : gear_length;
  assign preset_cycles = (preset_length == 8'd0) ? 8'd1 : preset_length;

  assign released = (state == SETTLING) || (state == RUNNING);
  assign preset = !released;
  assign run = (state == RUNNING);
  assign window = run && (gear != 2'd3) && (cycle >= length - MEAN_CYCLES);
  assign handover = run && (gear != 2'd3) && (cycle == length - 8'd1);
  assign search_start = (state == BIASING) && (cycle == BIAS_CYCLES - 8'd1);

  // In the cold start the integrator is held from the release until the
  // detector first changes sign. The first gear's handover ends the hold as well,
  // because an error beyond gear 0's pull-in never changes sign and would
  // otherwise stay held for good.
  assign hold = run && holding && (!sign_known || bbpd == sign);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= PRESETTING;
      cycle <= '0;
      gear <= '0;
    end else begin
      case (state)
        PRESETTING: begin
          gear <= first_gear;
          if (cold_start) begin
            // this cycle is the first of the bias settle
            state <= BIASING;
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
      holding <= cold_start;
      sign_known <= 1'b0;
    end else if (run && holding) begin
      sign <= bbpd;
      sign_known <= 1'b1;
      if ((sign_known && bbpd != sign) || handover)
        holding <= 1'b0;
    end
  end

endmodule
