module lock_detect (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        tracking,
  input  logic        handover,
  input  logic        bbpd,
  input  logic [5:0]  count,
  input  logic [20:0] ratio,
  input  logic        rail,
  output logic        locked,
  output logic        passed,
  output logic        loss,
  output logic        rail_loss
);

  // A run of 16 equal decisions in the span withholds lock. Without it, lock
  // could be declared while a pull-in crosses zero, and the far side's run
  // would then be taken as a loss.
  localparam int SETTLED_RUN = 16;
  localparam int RAIL_CYCLES = 16;

  // a mean detector output within +/-1/2 over 64 decisions
  localparam logic [6:0] ONES_LOW = 7'd16;
  localparam logic [6:0] ONES_HIGH = 7'd48;

  logic [5:0]  previous, delta, cycle;
  logic [4:0]  same_sign;
  logic [8:0]  short_sum, short_total;
  logic [11:0] long_sum, long_total;
  logic [6:0]  ones, ones_total;
  logic [4:0]  rail_cycles;
  logic        sign, qualified, short_end, long_end;
  logic        short_near, short_lost, long_lost, rail_lost, unsettled;

  assign delta = count - previous;
  assign short_total = short_sum + 9'(delta);
  assign long_total = long_sum + 12'(delta);
  assign ones_total = ones + 7'(bbpd);
  assign short_end = (cycle[2:0] == 3'd7);
  assign long_end = (cycle == 6'd63);

  // an 8-cycle window holds 4 N.f counts and a 64-cycle one 32 N.f, so the
  // totals are scaled by 2^14 and 2^11 to meet N.f x 2^16
  logic signed [23:0] short_error, long_error;
  logic [22:0]        short_size, long_size;

  assign short_error = $signed({1'b0, short_total, 14'd0}) - $signed({3'd0, ratio});
  assign long_error = $signed({1'b0, long_total, 11'd0}) - $signed({3'd0, ratio});
  assign short_size = short_error[23] ? 23'(-short_error) : short_error[22:0];
  assign long_size = long_error[23] ? 23'(-long_error) : long_error[22:0];

  assign short_near = short_size <= 23'(2 << 14);
  assign short_lost = short_end && (short_size > 23'(3 << 14));
  assign long_lost = long_end && (long_size > 23'(2 << 11));
  assign unsettled = (same_sign == 5'(SETTLED_RUN - 1)) && (bbpd == sign);
  assign rail_lost = rail && (rail_cycles == 5'(RAIL_CYCLES - 1));

  // The counts are checked from the first gear after the release, so an
  // upset before the first lock is caught too. A run of one sign is left to
  // the phase-hit ladder. Any loss with the integrator pinned is taken as a
  // rail loss, because the band is then exhausted and a warm test of it
  // would pass again.
  assign loss = enable && (short_lost || long_lost || (locked && rail_lost));
  assign rail_loss = loss && (rail_lost || rail);
  assign passed = enable && long_end && !loss;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous <= '0;
      cycle <= '0;
      short_sum <= '0;
      long_sum <= '0;
      ones <= '0;
      qualified <= 1'b1;
      same_sign <= '0;
      sign <= 1'b0;
      rail_cycles <= '0;
      locked <= 1'b0;
    end else begin
      previous <= count;

      if (!enable || loss) begin
        cycle <= '0;
        short_sum <= '0;
        long_sum <= '0;
        ones <= '0;
        qualified <= 1'b1;
        same_sign <= '0;
        sign <= bbpd;
        rail_cycles <= '0;
        locked <= 1'b0;
      end else begin
        cycle <= cycle + 6'd1;
        short_sum <= short_end ? '0 : short_total;
        long_sum <= long_end ? '0 : long_total;
        ones <= long_end ? '0 : ones_total;

        // lock needs all eight 8-cycle windows of a 64-cycle span near the target
        if (long_end) begin
          if (tracking && qualified && short_near && !unsettled && ones_total >= ONES_LOW
              && ones_total <= ONES_HIGH)
            locked <= 1'b1;
          qualified <= !unsettled;
        end else if ((short_end && !short_near) || unsettled || handover) begin
          qualified <= 1'b0;
        end

        // same_sign counts the earlier decisions equal to sign
        if (bbpd == sign) begin
          if (same_sign != 5'(SETTLED_RUN - 1))
            same_sign <= same_sign + 5'd1;
        end else begin
          sign <= bbpd;
          same_sign <= 5'd1;
        end

        if (!rail)
          rail_cycles <= '0;
        else if (rail_cycles != 5'(RAIL_CYCLES - 1))
          rail_cycles <= rail_cycles + 5'd1;
      end
    end
  end

endmodule
