`timescale 1ps/1ps

module tb_divider;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [26:0] numerator;
  logic [10:0] denominator;
  logic [13:0] quotient;
  logic        busy;
  integer      checks = 0;
  integer      failures = 0;
  integer      seed = 19;
  integer      k, expected, cycles;
  integer      saturated = 0;

  always #2000 clk = ~clk;

  serial_divider #(.NUMERATOR(27), .DENOMINATOR(11), .QUOTIENT(14)) dut (
    .clk, .rst_n, .start, .numerator, .denominator, .quotient, .busy
  );

  task automatic divide(input integer top, input integer bottom);
    numerator = top[26:0];
    denominator = bottom[10:0];
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles = 1;
    while (busy) begin
      @(negedge clk);
      cycles = cycles + 1;
    end
    saturated = saturated + ((bottom == 0 || top / bottom > 16383) ? 1 : 0);
    expected = (bottom == 0 || top / bottom > 16383) ? 16383 : top / bottom;
    checks = checks + 1;
    if (quotient !== expected[13:0] || (expected < 16383 && cycles != 15)) begin
      failures = failures + 1;
      $display("%0d / %0d: quotient %0d in %0d cycles, expected %0d", top, bottom, quotient,
               cycles, expected);
    end
  endtask

  initial begin
    #5000 rst_n = 1'b1;

    // known answers, both sides of the saturation
    divide(135168, 22);
    divide(0, 17);
    divide(16383 * 2047, 2047);
    divide(16384 * 2047, 2047);
    divide(16384 * 2047 - 1, 2047);
    divide(5, 0);
    divide(134217727, 1);
    for (k = 0; k < 400; k = k + 1)
      divide({$random(seed)} % 134217728 >> ({$random(seed)} % 16), {$random(seed)} % 2048);

    $display("checks %0d failures %0d", checks, failures);
    $display("saturated %0d", saturated);
    if (failures == 0) $display("PASS"); else $display("FAIL");
    $finish;
  end

endmodule
