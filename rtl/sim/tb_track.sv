`timescale 1ps/1ps

module tb_track;

  localparam integer PERIOD = 4000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        bbpd;
  logic [5:0]  count;
  logic [5:0]  band;
  logic [7:0]  fine, unary, dtc_code;
  logic [3:0]  p;
  logic        div_rst;
  logic [1:0]  gear;
  logic [13:0] word;

  logic [4:0]  n_int = 5'd18;
  logic [15:0] n_frac = 16'd0;
  integer      cycles = 1200;
  integer      edge_count;
  integer      value;
  string       rising;

  pll_cosim dut (.clk, .rst_n, .bbpd, .count, .band, .fine, .unary, .p, .dtc_code, .div_rst, .gear, .word);

  loop_plant #(.SEED(3)) plant (.clk, .band, .fine, .unary, .div_rst, .p, .dtc_code, .n_int, .n_frac,
                                .bbpd, .count, .edge_count);

  initial begin
    if ($value$plusargs("nint=%d", value)) n_int = value[4:0];
    if ($value$plusargs("nfrac=%d", value)) n_frac = value[15:0];
    if ($value$plusargs("cycles=%d", value)) cycles = value;

    #100 rst_n = 1'b0;
    #(PERIOD - 100) rst_n = 1'b1;
    #(PERIOD / 2);
    repeat (cycles) begin
      clk = 1'b1;
      #1000 rising = $sformatf("%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", edge_count, bbpd, count,
                               band, fine, $countones(unary), p, dtc_code, div_rst, gear, word);
`ifdef LOCK_STATUS
      $display("status %0d locked %0d error %0.3f", edge_count, dut.logic_core.locked,
               plant.error_ps());
`endif
      #(PERIOD / 2 - 1000) clk = 1'b0;

      // one line a cycle: the rising edge's inputs and outputs, then p, code
      // and div_rst after the falling edge
      #1000 $display("%s %0d %0d %0d", rising, p, dtc_code, div_rst);
      #(PERIOD / 2 - 1000);
    end
    $finish;
  end

endmodule
