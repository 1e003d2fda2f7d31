// Settling-run top for d_cosim: the co-simulated logic with a behavioural divider clocked by the ring.
// The divider keeps the transistor mmd's pipeline: a p presented after output edge k sets the period from
// edge k+2 to k+3, so the modulator sees the same latency in the settling run as in the transistor loop.
// The fitted ring runs at half its frequency and both of its edges count, because every event costs the
// analog solver a time point.
module settle_cosim #(
    parameter int FAST_RELOCK  = 1,
    parameter int NINT         = 9,
    parameter int NFRAC        = 13931800,
    parameter int BAND         = 4,
    parameter int SEARCH       = 0,
    parameter int DITHER       = 0,
    parameter int START_ACC1   = 0,
    parameter int START_ACC2   = 0,
    parameter int START_CARRY1 = 0,
    parameter int START_CARRY2 = 0,
    parameter int START_Y      = 0
) (
    input  logic [3:0]  din,   // {mux_ack, rst_n, ring_half, ref_clk}: ring_half toggles once a ring cycle
    output logic [16:0] dout   // {div_out, loop_cosim's dout}
);

  localparam logic [2:0] P_RESET = 3'(NINT + START_Y - 8);

  logic        mux_ack, rst_n, ring_half, ref_clk;
  logic [15:0] loop_out;
  logic [2:0]  p;

  assign {mux_ack, rst_n, ring_half, ref_clk} = din;
  assign p = loop_out[15:13];

  // divider: the count wraps after 8 + period_code ring cycles
  logic [3:0] count;
  logic [2:0] period_code, next_code;
  logic       div_out;

  always_ff @(edge ring_half or negedge rst_n) begin
    if (!rst_n) begin
      // first output edge on the seventh ring cycle, as the transistor divider's start state gives
      count       <= 4'(P_RESET) + 4'd1;
      period_code <= P_RESET;
      next_code   <= P_RESET;
      div_out     <= 1'b0;
    end else if (count == 4'd7 + 4'(period_code)) begin
      count       <= '0;
      period_code <= next_code;
      next_code   <= p;
      div_out     <= 1'b1;
    end else begin
      count <= count + 4'd1;
      if (count == 4'd3) div_out <= 1'b0;
    end
  end

  loop_cosim #(
      .FAST_RELOCK (FAST_RELOCK),
      .NINT        (NINT),
      .NFRAC       (NFRAC),
      .BAND        (BAND),
      .SEARCH      (SEARCH),
      .DITHER      (DITHER),
      .START_ACC1  (START_ACC1),
      .START_ACC2  (START_ACC2),
      .START_CARRY1(START_CARRY1),
      .START_CARRY2(START_CARRY2),
      .START_Y     (START_Y)
  ) u_loop (
      .din ({mux_ack, rst_n, div_out, ref_clk}),
      .dout(loop_out)
  );

  assign dout = {div_out, loop_out};

endmodule
