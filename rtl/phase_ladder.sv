module phase_ladder (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       locked,
  input  logic       bbpd,
  output logic       active,
  output logic [1:0] gear,
  output logic       tracking_integral
);

  localparam int GEAR2_RUN = 16;
  localparam int GEAR1_RUN = GEAR2_RUN + 32;

  // a run this long is beyond any phase hit that gear 1 pulls in, so it is a frequency error
  localparam int LEARN_RUN = GEAR1_RUN + 32;

  // a run of the last climb's sign that starts this soon after its return is a frequency error
  localparam int REPEAT_CYCLES = 256;

  logic       sign, last_sign, learning, recent, was_locked;
  logic [6:0] length, length_next;
  logic [7:0] since_return;

  assign length_next = (bbpd != sign) ? 7'd1
                     : (length == 7'(LEARN_RUN + 1)) ? length : length + 7'd1;
  assign recent = since_return != 8'(REPEAT_CYCLES - 1);

  assign active = enable && (length_next > 7'(GEAR2_RUN));
  assign gear = !active ? 2'd3 : (length_next > 7'(GEAR1_RUN)) ? 2'd1 : 2'd2;

  // A climb keeps the tracking Ki, so that a phase hit leaves the integrator
  // where it was. A climb that repeats the last one's sign soon after its
  // return, or outlasts LEARN_RUN, takes its gear's own Ki, so that a
  // frequency error is taken up.
  assign tracking_integral = active && !(learning || length_next > 7'(LEARN_RUN)
                                         || (length_next == 7'(GEAR2_RUN + 1) && bbpd == last_sign
                                             && recent));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sign <= 1'b0;
      length <= '0;
      last_sign <= 1'b0;
      learning <= 1'b0;
      since_return <= 8'(REPEAT_CYCLES - 1);
      was_locked <= 1'b0;
    end else if (!enable) begin
      sign <= bbpd;
      length <= 7'd1;
      learning <= 1'b0;
      since_return <= 8'(REPEAT_CYCLES - 1);
      was_locked <= locked;
    end else begin
      sign <= bbpd;
      was_locked <= locked;
      length <= length_next;
      if (length_next == 7'(GEAR2_RUN + 1) || length_next > 7'(LEARN_RUN))
        learning <= !tracking_integral;
      // A declared lock has passed its 64-cycle count with no climb in it, so a
      // climb before it, such as the pull-in of the start, is not taken as a
      // frequency error.
      if (length > 7'(GEAR2_RUN) && bbpd != sign) begin
        last_sign <= sign;
        since_return <= '0;
        learning <= 1'b0;
      end else if (locked && !was_locked) begin
        since_return <= 8'(REPEAT_CYCLES - 1);
      end else if (recent) begin
        since_return <= since_return + 8'd1;
      end
    end
  end

endmodule
