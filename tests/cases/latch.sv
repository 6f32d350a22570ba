// an incomplete combinational assignment, which synthesis turns into a latch
module latch_case (
  input  logic enable,
  input  logic data,
  output logic held
);

  always @* begin
    if (enable)
      held = data;
  end

endmodule
