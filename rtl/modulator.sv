module modulator (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               released,
  input  logic [4:0]         n_int,
  input  logic [15:0]        n_frac,
  input  logic [15:0]        gain,
  input  logic signed [13:0] square_gain,
  output logic [3:0]         p,
  output logic [7:0]         dtc_code,
  output logic               div_rst,
  output logic [15:0]        residue,
  output logic [14:0]        square
);

  logic [16:0] sum;
  logic [4:0]  ratio_offset;
  logic        fractional;
  logic [3:0]  p_next;

  assign fractional = (n_frac != 16'd0);
  assign sum = {1'b0, residue} + {1'b0, n_frac};

  // ratio 16 + p, so words below 16 are taken as 16
  assign ratio_offset = (n_int[4] ? {1'b0, n_int[3:0]} : 5'd0) + {4'd0, sum[16]};

  // code round(G (1 - r) + H r (1 - r)), r the residue after this cycle and 0 before the release
  logic [15:0]        code_residue;
  logic [16:0]        span;
  logic [32:0]        bow;
  logic [14:0]        bow_term;
  logic [32:0]        linear;
  logic signed [30:0] curved;
  logic signed [34:0] total;

  assign code_residue = released ? sum[15:0] : 16'd0;
  assign span = 17'h10000 - {1'b0, code_residue};
  assign bow = {17'd0, code_residue} * {16'd0, span};
  assign bow_term = bow[30:16];
  assign linear = {17'd0, gain} * {16'd0, span};
  assign curved = square_gain * $signed({1'b0, bow_term});

  // (1 - r) (G + H r) stays within 0 to G, because G is held at 32 to 255 and H within +/-16
  assign total = $signed({2'b00, linear}) + 35'(curved) + 35'sh800000;

  // Registers move on the falling edge, half a reference period from the
  // divider and DTC edges, because a code or ratio changed on the rising edge
  // would race the DTC's own capture edge 0.1 to 0.5 ns later.
  //
  // The DTC takes a code on its next output edge and uses it one compare
  // later, while the divider reads p late in the interval in which it is
  // written. A step's ratio is therefore held in p_next for one cycle, so
  // that it and the step's code act on the same compare.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      residue <= '0;
      square <= '0;
      p_next <= '0;
      p <= '0;
      dtc_code <= '0;
      div_rst <= 1'b1;
    end else begin
      residue <= released ? sum[15:0] : 16'd0;
      square <= released ? bow_term : 15'd0;
      if (fractional)
        dtc_code <= total[31:24];
      if (!released) begin
        p_next <= n_int[4] ? n_int[3:0] : 4'd0;
        p <= n_int[4] ? n_int[3:0] : 4'd0;
        div_rst <= 1'b1;
      end else begin
        p_next <= ratio_offset[4] ? 4'hf : ratio_offset[3:0];
        p <= p_next;
        div_rst <= 1'b0;
      end
    end
  end

endmodule
