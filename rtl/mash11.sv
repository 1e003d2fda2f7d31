// MASH 1-1 modulator and divider code, clocked by the divider output.
// Two 24-bit accumulators run in a pipeline: the second adds the first's registered residue, so the first
// stage's carry is delayed one edge to stay aligned, and y = c1[k-1] + c2[k] - c2[k-1] lies in -1..2.
// An edge taken with load high starts from the start_* state in place of the stored one, which lets a
// fast relock begin from a state the analog bench and the loop model share.
module mash11 #(
    parameter logic [2:0] P_RESET = 3'd2  // divider code held in reset
) (
    input  logic               clk,          // divider output
    input  logic               rst_n,
    input  logic [3:0]         nint,         // integer part NI, 9..12
    input  logic [23:0]        frac,         // fraction F, ratio NI + F / 2^24
    input  logic               dither_en,    // LFSR bit into the first accumulator's LSB
    input  logic               load,         // take the next edge from the start state
    input  logic [23:0]        start_acc1,
    input  logic [23:0]        start_acc2,
    input  logic               start_carry1, // first stage carry waiting for the second stage
    input  logic               start_carry2, // previous second stage carry
    output logic signed [2:0]  y,            // two's complement, -1..2, valid with p
    output logic [2:0]         p             // modulus 8 + p = NI + y, for the divider's next cycle
);

  logic [23:0] acc1, acc2;
  logic        carry1, carry2;
  logic [22:0] lfsr;

  logic [23:0] acc1_now, acc2_now;
  logic        carry1_now, carry2_now;
  logic [22:0] lfsr_now;
  logic        dither;

  logic [23:0] acc1_next, acc2_next;
  logic        carry1_next, carry2_next;
  logic signed [2:0] y_next;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [3:0]  modulus_next;  // bit 3 is always set for NI 9..12
  /* verilator lint_on UNUSEDSIGNAL */

  always_comb begin
    acc1_now   = load ? start_acc1   : acc1;
    acc2_now   = load ? start_acc2   : acc2;
    carry1_now = load ? start_carry1 : carry1;
    carry2_now = load ? start_carry2 : carry2;
    lfsr_now   = load ? 23'h1 : lfsr;
  end

  assign dither = dither_en & lfsr_now[0];

  // stage adders
  assign {carry1_next, acc1_next} = {1'b0, acc1_now} + {1'b0, frac} + {24'd0, dither};
  assign {carry2_next, acc2_next} = {1'b0, acc2_now} + {1'b0, acc1_now};

  // y = c1 delayed + first difference of c2
  assign y_next = $signed({2'b00, carry1_now}) + $signed({2'b00, carry2_next})
                - $signed({2'b00, carry2_now});
  assign modulus_next = nint + {y_next[2], y_next};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc1   <= '0;
      acc2   <= '0;
      carry1 <= 1'b0;
      carry2 <= 1'b0;
      lfsr   <= 23'h1;
      y      <= '0;
      p      <= P_RESET;
    end else begin
      acc1   <= acc1_next;
      acc2   <= acc2_next;
      carry1 <= carry1_next;
      carry2 <= carry2_next;
      // x^23 + x^18 + 1, maximal length
      lfsr   <= {lfsr_now[0] ^ lfsr_now[5], lfsr_now[22:1]};
      y      <= y_next;
      p      <= modulus_next[2:0];
    end
  end

endmodule
