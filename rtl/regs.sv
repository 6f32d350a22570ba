module regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        write,
  input  logic [3:0]  address,
  input  logic [15:0] write_data,
  output logic [15:0] read_data,
  input  logic [4:0]  strap_n_int,
  input  logic [15:0] strap_n_frac,
  input  logic        locked,
  input  logic        running,
  input  logic        loss,
  input  logic        rail_loss,
  input  logic        timeout,
  input  logic [5:0]  found_band,
  input  logic [11:0] found_gain,
  output logic [4:0]  n_int,
  output logic [15:0] n_frac,
  output logic        word_written,
  output logic        band_override,
  output logic        fine_override,
  output logic        code_override,
  output logic [5:0]  override_band,
  output logic [7:0]  override_fine,
  output logic [7:0]  override_code
);

  localparam logic [3:0] N_FRAC = 4'd0;
  localparam logic [3:0] N_INT = 4'd1;
  localparam logic [3:0] OVERRIDE = 4'd2;
  localparam logic [3:0] BAND = 4'd3;
  localparam logic [3:0] FINE = 4'd4;
  localparam logic [3:0] CODE = 4'd5;
  localparam logic [3:0] STATUS = 4'd6;
  localparam logic [3:0] FOUND = 4'd7;
  localparam logic [3:0] GAIN = 4'd8;

  localparam logic [2:0] CAUSE_NONE = 3'd0;
  localparam logic [2:0] CAUSE_COUNT = 3'd1;
  localparam logic [2:0] CAUSE_RAIL = 3'd2;
  localparam logic [2:0] CAUSE_WORD = 3'd3;
  localparam logic [2:0] CAUSE_WATCHDOG = 3'd4;

  logic        written;
  logic [4:0]  written_int;
  logic [15:0] written_frac, staged_frac;
  logic [2:0]  cause;
  logic [2:0]  timeouts;
  logic [7:0]  losses;

  // the strap ports hold N.f until the first write of N_INT
  assign n_int = written ? written_int : strap_n_int;
  assign n_frac = written ? written_frac : strap_n_frac;
  assign word_written = write && (address == N_INT);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      written <= 1'b0;
      written_int <= '0;
      written_frac <= '0;
      staged_frac <= '0;
      band_override <= 1'b0;
      fine_override <= 1'b0;
      code_override <= 1'b0;
      override_band <= 6'd63;
      override_fine <= 8'd128;
      override_code <= '0;
    end else if (write) begin
      case (address)
        N_FRAC: staged_frac <= write_data;
        N_INT: begin
          written <= 1'b1;
          written_int <= write_data[4:0];
          written_frac <= staged_frac;
        end
        OVERRIDE: {code_override, fine_override, band_override} <= write_data[2:0];
        BAND: override_band <= write_data[5:0];
        FINE: override_fine <= write_data[7:0];
        CODE: override_code <= write_data[7:0];
        default: ;
      endcase
    end
  end

  // status: cause of the last restart and saturating counts of losses and time-outs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cause <= CAUSE_NONE;
      timeouts <= '0;
      losses <= '0;
    end else begin
      if (word_written)
        cause <= CAUSE_WORD;
      else if (timeout)
        cause <= CAUSE_WATCHDOG;
      else if (rail_loss)
        cause <= CAUSE_RAIL;
      else if (loss)
        cause <= CAUSE_COUNT;
      if (timeout && timeouts != 3'd7)
        timeouts <= timeouts + 3'd1;
      if (loss && losses != 8'hff)
        losses <= losses + 8'd1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_data <= '0;
    end else begin
      case (address)
        N_FRAC:   read_data <= n_frac;
        N_INT:    read_data <= {11'd0, n_int};
        OVERRIDE: read_data <= {13'd0, code_override, fine_override, band_override};
        BAND:     read_data <= {10'd0, override_band};
        FINE:     read_data <= {8'd0, override_fine};
        CODE:     read_data <= {8'd0, override_code};
        STATUS:   read_data <= {losses, timeouts, cause, running, locked};
        FOUND:    read_data <= {10'd0, found_band};
        GAIN:     read_data <= {4'd0, found_gain};
        default:  read_data <= '0;
      endcase
    end
  end

endmodule
