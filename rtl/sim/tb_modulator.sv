`timescale 1ps/1ps

module tb_modulator;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [4:0]  n_int;
  logic [15:0] n_frac;
  logic [7:0]  dtc_gain;
  logic [5:0]  band;
  logic [7:0]  fine, unary, dtc_code;
  logic [3:0]  p;
  logic        div_rst;
  logic [1:0]  gear;
  integer      checks = 0;
  integer      failures = 0;

  always #2000 clk = ~clk;

  // a counter on target at every word, so the count checks never restart the loop
  logic [5:0]  count = 6'd0;
  real         cycles_counted = 0.0;

  always @(posedge clk) begin
    #300 cycles_counted = cycles_counted + (n_int < 16 ? 16 : n_int) + n_frac / 65536.0;
    count = 6'($rtoi($floor(cycles_counted / 2.0)) % 64);
  end

  pll_logic dut (
    .clk, .rst_n, .cold_start(1'b0), .bbpd(1'b0), .count, .n_int, .n_frac, .dtc_gain, .calibrate(1'b0),
    .preset_band(6'd20), .preset_fine(8'd128), .preset_fraction(6'd0), .preset_length(8'd16),
    .track_gain(12'd512),
    .first_gear(2'd1), .gear_length(8'd32),
    .reg_write(1'b0), .reg_address(4'd0), .reg_write_data(16'd0),
    .band, .fine, .unary, .p, .dtc_code, .div_rst, .gear
  );

  // the modulator alone, with a calibrated G in 8.8 and a square term H
  logic               direct_released = 1'b0;
  logic [15:0]        direct_gain;
  logic signed [13:0] direct_square;
  logic [7:0]         direct_code;
  logic [15:0]        direct_residue;

  modulator direct (
    .clk, .rst_n, .released(direct_released), .n_int(5'd19), .n_frac, .gain(direct_gain),
    .square_gain(direct_square), .p(), .dtc_code(direct_code), .div_rst(), .residue(direct_residue),
    .square()
  );

  // code round(G (1 - r) + H r (1 - r)) for the residue just registered, skipping near-ties
  task automatic expect_square_code(input real gain, input real square);
    real r, exact;
    r = direct_residue / 65536.0;
    exact = gain * (1.0 - r) + square * r * (1.0 - r) + 0.5;
    if (exact - $floor(exact) > 0.01 && exact - $floor(exact) < 0.99) begin
      checks = checks + 1;
      if (direct_code !== 8'($rtoi($floor(exact)))) begin
        failures = failures + 1;
        $display("G %0.4f H %0.4f r %0.5f: code %0d, expected %0d", gain, square, r, direct_code,
                 $rtoi($floor(exact)));
      end
    end
  endtask

  // A step's code must be in the DTC register one compare before the divider
  // reads its ratio, so p shows the ratio of the step whose code came one
  // falling edge earlier. previous_code is the code sampled at the last edge.
  integer previous_code;

  task automatic expect_pair(input integer step, input integer code, input integer ratio);
    checks = checks + 2;
    if (previous_code !== code || p !== ratio[3:0]) begin
      failures = failures + 1;
      $display("step %0d: code %0d then ratio %0d, expected code %0d then ratio %0d",
               step, previous_code, 16 + p, code, 16 + ratio);
    end
  endtask

  // one falling edge on, keeping the code just issued
  task automatic next_edge;
    previous_code = dtc_code;
    @(negedge clk);
    #10;
  endtask

  // restart at a word, run to the release and stop just after its falling edge
  task automatic start(input integer integer_part, input integer fraction, input integer gain);
    rst_n = 1'b0;
    n_int = integer_part[4:0];
    n_frac = fraction[15:0];
    dtc_gain = gain[7:0];
    repeat (2) @(posedge clk);
    #500 rst_n = 1'b1;
    while (div_rst !== 1'b0) begin
      @(negedge clk);
      #10;
      if (div_rst === 1'b1) begin
        checks = checks + 1;
        if (dtc_code !== ((fraction != 0) ? gain[7:0] : 8'd0)) begin
          failures = failures + 1;
          $display("code before release %0d", dtc_code);
        end
      end
    end
  endtask

  // design-review case: 16.25 with G = 164
  integer expected_code [0:3] = '{123, 82, 41, 164};
  integer expected_p [0:3] = '{0, 0, 0, 1};

  integer step, residue, code, carry, fraction, gain;
  logic signed [13:0] square_gains [0:2] = '{14'sd1344, -14'sd1920, -14'sd4096};
  real    exact;

  initial begin
    start(16, 16384, 164);
    for (step = 0; step < 12; step = step + 1) begin
      next_edge();
      expect_pair(step, expected_code[step % 4], expected_p[step % 4]);
    end

    // integer word: ratio 18 every cycle, code held
    start(18, 0, 133);
    for (step = 0; step < 8; step = step + 1) begin
      next_edge();
      expect_pair(step, 0, 2);
    end

    // other words against round(G (1 - r))
    foreach (expected_code[k]) begin
      fraction = (k == 0) ? 49152 : (k == 1) ? 1024 : (k == 2) ? 64511 : 21845;
      gain = (k == 0) ? 133 : (k == 1) ? 255 : (k == 2) ? 201 : 150;
      start(18 + k % 2, fraction, gain);
      residue = 0;
      for (step = 0; step < 200; step = step + 1) begin
        residue = residue + fraction;
        carry = residue >= 65536;
        residue = residue % 65536;
        exact = gain * (1.0 - residue / 65536.0);
        code = $rtoi(exact + 0.5);
        next_edge();
        expect_pair(step, code, 2 + k % 2 + carry);
      end
    end

    // calibrated G with a fraction, and H of both signs, at three words
    foreach (square_gains[k]) begin
      rst_n = 1'b0;
      direct_released = 1'b0;
      n_frac = (k == 0) ? 16'd1024 : (k == 1) ? 16'd64512 : 16'd21845;
      direct_gain = (k == 2) ? 16'd65280 : 16'd38528;
      direct_square = square_gains[k];
      repeat (2) @(posedge clk);
      #500 rst_n = 1'b1;
      @(negedge clk);
      #10 checks = checks + 1;
      if (direct_code !== 8'(((direct_gain >> 7) + 1) >> 1)) begin
        failures = failures + 1;
        $display("code before release %0d", direct_code);
      end
      direct_released = 1'b1;
      for (step = 0; step < 200; step = step + 1) begin
        @(negedge clk);
        #10 expect_square_code(direct_gain / 256.0, direct_square / 256.0);
      end
    end

    $display("checks %0d failures %0d", checks, failures);
    if (failures == 0) $display("PASS"); else $display("FAIL");
    $finish;
  end

endmodule
