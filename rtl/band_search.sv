module band_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        test,
  input  logic [5:0]  test_band,
  input  logic [5:0]  count,
  input  logic [20:0] ratio,
  output logic        load,
  output logic [5:0]  band,
  output logic [5:0]  found,
  output logic        done,
  output logic        tested,
  output logic        passed
);

  // six SAR steps, then one step on the neighbour of the last band tried
  localparam logic [2:0] LAST_STEP = 3'd6;

  logic        active, testing, last;
  logic [2:0]  step;
  logic [5:0]  trial, decided, next, neighbour, nearer, kept_band;
  logic [9:0]  total;
  logic [23:0] kept_error, error;
  logic signed [24:0] difference;
  logic        fast;

  count_window #(.CYCLES(16), .WIDTH(10)) window (
    .clk, .rst_n, .restart(load), .count, .total, .last
  );

  // a 16-cycle window holds 8 N.f counts of two DCO periods, so count x 2^13 meets N.f x 2^16
  assign difference = $signed({2'b00, total, 13'd0}) - $signed({4'd0, ratio});
  assign error = difference[24] ? 24'(-difference) : difference[23:0];
  assign fast = !difference[24] && (difference != 0);

  // band 0 is the fastest, so a fast count keeps the bit under test
  assign decided = fast ? trial : trial & ~(6'b100000 >> step);
  assign next = decided | (6'b010000 >> step);
  assign neighbour = fast ? ((trial == 6'd63) ? 6'd62 : trial + 6'd1) : trial - 6'd1;
  assign nearer = (error < kept_error) ? trial : kept_band;

  assign done = active && last && (step == LAST_STEP);
  assign load = start || test || (active && last);

  // the warm test passes a band whose count is within 2 counts of 8 N.f
  assign tested = testing && last;
  assign passed = tested && (error <= 24'(2 << 13));

  always_comb begin
    if (start)
      band = 6'd32;
    else if (test)
      band = test_band;
    else if (step == LAST_STEP)
      band = nearer;
    else if (step == LAST_STEP - 3'd1)
      band = neighbour;
    else
      band = next;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active <= 1'b0;
      testing <= 1'b0;
      step <= '0;
      trial <= 6'd32;
      kept_band <= 6'd63;
      kept_error <= '0;
      found <= 6'd63;
    end else if (start) begin
      active <= 1'b1;
      testing <= 1'b0;
      step <= '0;
      trial <= 6'd32;
    end else if (test) begin
      active <= 1'b0;
      testing <= 1'b1;
    end else if (testing && last) begin
      testing <= 1'b0;
    end else if (active && last) begin
      trial <= band;
      if (step == LAST_STEP - 3'd1) begin
        kept_band <= trial;
        kept_error <= error;
      end
      if (step == LAST_STEP) begin
        found <= nearer;
        active <= 1'b0;
      end else begin
        step <= step + 3'd1;
      end
    end
  end

endmodule
