module serial_divider #(
  parameter int NUMERATOR = 24,
  parameter int DENOMINATOR = 16,
  parameter int QUOTIENT = 8
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic [NUMERATOR-1:0]   numerator,
  input  logic [DENOMINATOR-1:0] denominator,
  output logic [QUOTIENT-1:0]    quotient,
  output logic                   busy
);

  localparam int SPAN = DENOMINATOR + QUOTIENT;
  localparam int WIDTH = (NUMERATOR > SPAN ? NUMERATOR : SPAN) + 1;

  logic [WIDTH-1:0] remainder, divisor;
  logic [$clog2(QUOTIENT + 1)-1:0] bits_left;
  logic overflow;

  // a quotient that does not fit, or a zero denominator, saturates at once
  assign overflow = WIDTH'(numerator) >= (WIDTH'(denominator) << QUOTIENT);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= '0;
      divisor <= '0;
      bits_left <= '0;
      quotient <= '0;
      busy <= 1'b0;
    end else if (start) begin
      remainder <= WIDTH'(numerator);
      divisor <= WIDTH'(denominator) << (QUOTIENT - 1);
      bits_left <= ($clog2(QUOTIENT + 1))'(QUOTIENT);
      quotient <= overflow ? '1 : '0;
      busy <= !overflow;
    end else if (busy) begin
      if (remainder >= divisor) begin
        remainder <= remainder - divisor;
        quotient <= {quotient[QUOTIENT-2:0], 1'b1};
      end else begin
        quotient <= {quotient[QUOTIENT-2:0], 1'b0};
      end
      divisor <= divisor >> 1;
      bits_left <= bits_left - 1'b1;
      busy <= (bits_left != 1);
    end
  end

endmodule
