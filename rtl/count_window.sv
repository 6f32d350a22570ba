module count_window #(
  parameter int CYCLES = 16,
  parameter int WIDTH = 10
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             restart,
  input  logic [5:0]       count,
  output logic [WIDTH-1:0] total,
  output logic             last
);

  // The edge that changes a code restarts the window. The next sample
  // still spans the old code and the one after holds the ring's settling,
  // so both are dropped.
  localparam int DISCARD = 2;
  localparam int SPAN = DISCARD + CYCLES;

  logic [5:0]                previous, delta;
  logic [$clog2(SPAN)-1:0]   cycle;
  logic [WIDTH-1:0]          sum;
  logic                      running;

  // count is a wrap-around word, so one reference cycle is the difference modulo 64
  assign delta = count - previous;
  assign total = sum + WIDTH'(delta);
  assign last = running && (cycle == ($clog2(SPAN))'(SPAN - 1));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous <= '0;
      cycle <= '0;
      sum <= '0;
      running <= 1'b0;
    end else begin
      previous <= count;
      if (restart) begin
        cycle <= '0;
        sum <= '0;
        running <= 1'b1;
      end else if (running) begin
        if (cycle >= ($clog2(SPAN))'(DISCARD))
          sum <= total;
        if (last)
          running <= 1'b0;
        else
          cycle <= cycle + 1'b1;
      end
    end
  end

endmodule
