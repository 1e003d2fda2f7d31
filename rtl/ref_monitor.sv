// Loss-of-reference monitor.
// The reference steps a two-bit Gray count on its falling edge, 10 ns away from the edges that lock aligns,
// and one divider flop samples it on each divider rising edge. A sample near a count step reads either the
// old or the new count, so samples differ on a healthy reference even when a divider edge wanders onto the
// falling edge. ref_lost rises when three samples in a row (two divider intervals) read the same count, and
// falls one divider edge after a sample reads a new count.
module ref_monitor (
    input  logic ref_clk,
    input  logic div_clk,
    input  logic ref_rst_n,
    input  logic div_rst_n,
    output logic ref_lost   // freeze the pump and flag the reference
);

  logic [1:0] gray;
  logic [1:0] sample, sample_prev, sample_prev2;

  // 00 01 11 10
  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) gray <= 2'b00;
    else        gray <= {gray[0], ~gray[1]};
  end

  // Timed path, not a synchroniser: gray to sample is a single reference-to-divider sample that STA
  // covers with the half reference period between the falling edge and the aligned divider edge.
  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      sample       <= 2'b00;
      sample_prev  <= 2'b01;
      sample_prev2 <= 2'b11;
      ref_lost     <= 1'b0;
    end else begin
      sample       <= gray;
      sample_prev  <= sample;
      sample_prev2 <= sample_prev;
      ref_lost     <= (sample == sample_prev) && (sample_prev == sample_prev2);
    end
  end

endmodule
