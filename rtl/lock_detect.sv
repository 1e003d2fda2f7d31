// Lock detector on the count of reference edges minus divider edges.
// The divider domain keeps a Gray count of its edges, which the reference domain takes through two flops
// and subtracts from its own count. A sample near a divider edge reads one count early or late, so the
// difference wanders by one on a locked loop. Lock is declared after 128 reference cycles within one of an
// anchor value, and a move of two (a cycle slip) drops lock and restarts the count from the new value.
module lock_detect (
    input  logic ref_clk,
    input  logic div_clk,
    input  logic ref_rst_n,
    input  logic div_rst_n,
    input  logic enable,   // reference domain, loop closed
    output logic lock
);

  localparam int W = 4;
  localparam int LOCK_CYCLES = 128;

  // divider edge count, Gray coded
  logic [W-1:0] div_bin, div_gray;

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      div_bin  <= '0;
      div_gray <= '0;
    end else begin
      div_bin  <= div_bin + 1'b1;
      div_gray <= (div_bin + 1'b1) ^ ((div_bin + 1'b1) >> 1);
    end
  end

  // two-flop synchroniser into the reference domain
  logic [W-1:0] gray_meta, gray_sync;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= div_gray;
      gray_sync <= gray_meta;
    end
  end

  function automatic logic [W-1:0] gray_to_binary(input logic [W-1:0] gray);
    logic [W-1:0] binary;
    for (int i = 0; i < W; i++) binary[i] = ^(gray >> i);
    return binary;
  endfunction

  logic [W-1:0] div_seen;

  assign div_seen = gray_to_binary(gray_sync);

  // reference count minus divider count, against an anchor
  logic [W-1:0] ref_count, difference, anchor, offset;
  logic [7:0]   steady;
  logic         moved;

  assign difference = ref_count - div_seen;
  assign offset     = difference - anchor;
  assign moved      = !(offset == '0 || offset == 1 || offset == '1);

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ref_count <= '0;
      anchor    <= '0;
      steady    <= '0;
      lock      <= 1'b0;
    end else begin
      ref_count <= ref_count + 1'b1;
      if (!enable || moved) begin
        anchor <= difference;
        steady <= '0;
        lock   <= 1'b0;
      end else if (steady == 8'(LOCK_CYCLES - 1)) begin
        lock <= 1'b1;
      end else begin
        steady <= steady + 1'b1;
      end
    end
  end

endmodule
