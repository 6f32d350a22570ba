module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] first_gear,
  input  logic [7:0] gear_length,
  input  logic [7:0] preset_length,
  output logic       preset,
  output logic       released,
  output logic       run,
  output logic       window,
  output logic       handover,
  output logic [1:0] gear
);

  localparam logic [7:0] MEAN_CYCLES = 8'd16;

  // the first two decisions after the release come from a divider still in reset
  localparam logic [7:0] SETTLE_CYCLES = 8'd2;

  typedef enum logic [1:0] {PRESETTING, SETTLING, RUNNING} state_t;

  state_t     state;
  logic [7:0] cycle;
  logic [7:0] length, preset_cycles;

  assign length = (gear_length < MEAN_CYCLES) ? MEAN_CYCLES : gear_length;
  assign preset_cycles = (preset_length == 8'd0) ? 8'd1 : preset_length;

  assign preset = (state == PRESETTING);
  assign released = (state != PRESETTING);
  assign run = (state == RUNNING);
  assign window = run && (gear != 2'd3) && (cycle >= length - MEAN_CYCLES);
  assign handover = run && (gear != 2'd3) && (cycle == length - 8'd1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= PRESETTING;
      cycle <= '0;
      gear <= '0;
    end else begin
      case (state)
        PRESETTING: begin
          gear <= first_gear;
          if (cycle == preset_cycles - 8'd1) begin
            state <= SETTLING;
            cycle <= '0;
          end else begin
            cycle <= cycle + 8'd1;
          end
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

endmodule
