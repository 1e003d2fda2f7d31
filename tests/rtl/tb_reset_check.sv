`timescale 1ns / 1ps

module tb_reset_check;

  logic        por_n = 1'b0;
  logic        pclk = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [4:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        mux_ack = 1'b0;
  logic [2:0]  p, band, ss;
  logic [1:0]  preset;
  logic        cp_hold, sel, mux_reset;

  pll_digital dut (.*);

  // bus 10 ns, reference 20 ns, divider 8.3 ns
  always #5 pclk = ~pclk;
  always #10 ref_clk = ~ref_clk;
  always #4.15 div_clk = ~div_clk;

  localparam int WIDTH = 48;

  logic [WIDTH-1:0] outputs, unknown;
  bit sampling = 1'b0;

  assign outputs = {prdata, pready, pslverr, p, cp_hold, band, ss, preset, sel, mux_reset};

  // a bit counts once, however often it is seen unknown
  always @(posedge pclk or posedge ref_clk or posedge div_clk) begin
    if (sampling) begin
      #1;
      for (int i = 0; i < WIDTH; i++) if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
    end
  end

  initial begin
    int count;
    unknown = '0;
    #103 por_n = 1'b1;
    // two edges of the slowest clock for the synchronisers
    #60 sampling = 1'b1;
    // 400 reference, 800 bus and about 960 divider cycles
    #8000 sampling = 1'b0;
    count = 0;
    for (int i = 0; i < WIDTH; i++) count += unknown[i];
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
