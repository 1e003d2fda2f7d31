// Clock-mux bench top for d_cosim: the logic with the product's reset state, clocked by the reference or by a
// fast bench clock while the reference is stopped.
module mux_cosim (
    input  logic [3:0] din,   // {mux_ack, rst_n, fast_clk, ref_clk}
    output logic [2:0] dout   // {lock, sel, mux_reset}
);

  logic        mux_ack, rst_n, fast_clk, ref_clk, clk;
  logic        hold;
  logic [2:0]  ref_skip;
  logic [15:0] loop_out;

  assign {mux_ack, rst_n, fast_clk, ref_clk} = din;

  // The fast clock stops reaching the logic once it has locked, so the ramp and lock count may take any
  // number of cycles within the deck's fast window. The logic then waits with lock high and sel low, and takes the reference from its fifth
  // edge, so that the mux passes four reference cycles before sel rises. Both gates move while their clock is low.
  always_ff @(negedge fast_clk or negedge rst_n) begin
    if (!rst_n)           hold <= 1'b0;
    else if (loop_out[1]) hold <= 1'b1;
  end

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n)                        ref_skip <= '0;
    else if (hold && ref_skip != 3'd4) ref_skip <= ref_skip + 1'b1;
  end

  // The deck runs the two clocks in turn and never together, so their OR is a clean clock. The divider side
  // takes the same clock, as a locked divider's edges line up with the reference's, and the lock count only
  // needs the two counts to keep step.
  assign clk = (fast_clk && !hold) || (ref_clk && (!hold || ref_skip == 3'd4));

  loop_cosim #(.FAST_RELOCK(0)) u_loop (
      .din ({mux_ack, rst_n, clk, clk}),
      .dout(loop_out)
  );

  assign dout = {loop_out[1], loop_out[3], loop_out[2]};

  /* verilator lint_off UNUSEDSIGNAL */
  logic unused;
  assign unused = ^{loop_out[15:4], loop_out[0]};
  /* verilator lint_on UNUSEDSIGNAL */

endmodule
