module modulator (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        released,
  input  logic [4:0]  n_int,
  input  logic [15:0] n_frac,
  input  logic [7:0]  dtc_gain,
  output logic [3:0]  p,
  output logic [7:0]  dtc_code,
  output logic        div_rst
);

  logic [15:0] residue;
  logic [16:0] sum;
  logic [4:0]  ratio_offset;
  logic [24:0] product;
  logic [7:0]  code;
  logic        fractional;
  logic [3:0]  p_next;

  assign fractional = (n_frac != 16'd0);
  assign sum = {1'b0, residue} + {1'b0, n_frac};

  // ratio 16 + p, so words below 16 are taken as 16
  assign ratio_offset = (n_int[4] ? {1'b0, n_int[3:0]} : 5'd0) + {4'd0, sum[16]};

  // round(G (1 - r)) with r the residue after this cycle
  assign product = dtc_gain * (17'h10000 - {1'b0, sum[15:0]}) + 25'h8000;
  assign code = product[23:16];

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
      p_next <= '0;
      p <= '0;
      dtc_code <= '0;
      div_rst <= 1'b1;
    end else if (!released) begin
      residue <= '0;
      p_next <= n_int[4] ? n_int[3:0] : 4'd0;
      p <= n_int[4] ? n_int[3:0] : 4'd0;
      if (fractional)
        dtc_code <= dtc_gain;
      div_rst <= 1'b1;
    end else begin
      residue <= sum[15:0];
      p_next <= ratio_offset[4] ? 4'hf : ratio_offset[3:0];
      p <= p_next;
      if (fractional)
        dtc_code <= code;
      div_rst <= 1'b0;
    end
  end

endmodule
