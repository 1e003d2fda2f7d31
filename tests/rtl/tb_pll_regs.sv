`timescale 1ns / 1ps

module tb_pll_regs;

  logic        pclk = 1'b0;
  logic        presetn = 1'b1;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [4:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        lock = 1'b0;
  logic        ref_lost = 1'b0;
  logic        band_fail = 1'b0;
  logic        search_done = 1'b0;
  logic [2:0]  search_band = 3'd0;
  logic        enable, relock, fast_relock, band_search_en, dither_en;
  logic [3:0]  nint;
  logic [23:0] nfrac;
  logic [2:0]  band;

  pll_regs dut (.*);

  localparam logic [4:0] CTRL = 5'h00, NINT = 5'h04, NFRAC = 5'h08, BAND = 5'h0C, STATUS = 5'h10;
  localparam logic [31:0] ENABLE = 32'h1, RELOCK = 32'h2, FAST = 32'h4, SEARCH = 32'h10;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string name, input string detail);
    if (ok) begin
      passed++;
      $display("PASS pll_regs %s", name);
    end else begin
      failed++;
      $display("FAIL pll_regs %s: %s", name, detail);
    end
  endtask

  always #5 pclk = ~pclk;

  // APB3 transfers, setup then access (pready is always high)
  task automatic apb_write(input logic [4:0] address, input logic [31:0] data, output bit error);
    @(posedge pclk);
    #1 psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(posedge pclk);
    #1 penable = 1'b1;
    #1 error = pslverr;
    @(posedge pclk);
    #1 psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [4:0] address, output logic [31:0] data, output bit error);
    @(posedge pclk);
    #1 psel = 1'b1;
    pwrite = 1'b0;
    paddr = address;
    @(posedge pclk);
    #1 penable = 1'b1;
    #1 data = prdata;
    error = pslverr;
    @(posedge pclk);
    #1 psel = 1'b0;
    penable = 1'b0;
  endtask

  initial begin
    logic [31:0] data;
    bit error, error2;

    presetn = 1'b0;
    #12 presetn = 1'b1;
    check((^{prdata, pready, pslverr, enable, relock, fast_relock, band_search_en, dither_en, nint, nfrac, band})
          !== 1'bx, "outputs known after reset", "X on an output");

    // the ratio passes through out-of-range pairs while written a field at a time
    apb_write(NINT, 32'd12, error);
    apb_write(NFRAC, 32'd531502, error2);
    check(!error && !error2 && nint == 4'd12 && nfrac == 24'd531502, "fields written while disabled",
          $sformatf("errors %b %b nint %0d nfrac %0d", error, error2, nint, nfrac));
    apb_write(CTRL, ENABLE | SEARCH, error);
    apb_read(STATUS, data, error2);
    check(error && !enable && data[3], "enable refused above 12.0", $sformatf("error %b enable %b status %h",
                                                                           error, enable, data));
    apb_write(STATUS, 32'h38, error);
    apb_read(STATUS, data, error);
    check(data[5:3] == 3'b000, "error flags clear", $sformatf("status %h", data));

    apb_write(NINT, 32'd8, error);
    apb_write(NFRAC, 32'hFFFFFF, error);
    apb_write(CTRL, ENABLE, error);
    check(error && !enable, "enable refused below 9.0", "enabled at 8.99999994");

    apb_write(NINT, 32'd12, error);
    apb_write(NFRAC, 32'd0, error);
    apb_write(CTRL, ENABLE | SEARCH, error);
    check(!error && enable && !fast_relock && band_search_en, "enable at 12.0",
          $sformatf("error %b enable %b", error, enable));

    // configuration is locked while running
    apb_write(NFRAC, 32'd5, error);
    apb_write(BAND, 32'd2, error2);
    apb_read(STATUS, data, error);
    check(nfrac == 24'd0 && band != 3'd2 && data[4] && error2, "writes refused while running",
          $sformatf("nfrac %0d band %0d status %h", nfrac, band, data));
    apb_write(CTRL, ENABLE | FAST, error);
    check(error && !fast_relock && enable, "fast relock refused outside relock", "fast relock accepted");

    // a finished search marks its band valid
    search_band = 3'd6;
    search_done = 1'b1;
    repeat (4) @(posedge pclk);
    apb_read(BAND, data, error);
    check(data[2:0] == 3'd6 && data[8], "search result", $sformatf("band register %h", data));

    // relock: loop open, ratio writable, band validity follows the writes
    apb_write(CTRL, ENABLE | RELOCK, error);
    check(!error && relock && enable, "relock entered", $sformatf("error %b relock %b", error, relock));
    apb_write(NINT, 32'd9, error);
    apb_write(NFRAC, 32'd13931800, error2);
    check(!error && !error2 && nint == 4'd9 && nfrac == 24'd13931800, "ratio written in relock",
          $sformatf("nint %0d nfrac %0d", nint, nfrac));
    apb_write(CTRL, ENABLE | FAST, error);
    apb_read(STATUS, data, error2);
    check(error && relock && !fast_relock && data[5], "fast relock refused without a valid band",
          $sformatf("relock %b status %h", relock, data));
    apb_write(BAND, 32'd3, error);
    apb_write(CTRL, ENABLE | FAST, error2);
    check(!error && !error2 && !relock && enable && fast_relock && band == 3'd3, "fast relock",
          $sformatf("relock %b fast %b band %0d", relock, fast_relock, band));

    // fast relock to an out-of-range ratio
    apb_write(CTRL, ENABLE | RELOCK, error);
    apb_write(NINT, 32'd13, error);
    apb_write(BAND, 32'd3, error);
    apb_write(CTRL, ENABLE | FAST, error);
    check(error && relock, "fast relock refused above 12.0", "accepted");

    // back to running without the fast bit, through the band search
    apb_write(CTRL, ENABLE | SEARCH, error);
    check(error && relock, "relock to running refused above 12.0", "accepted");
    apb_write(NINT, 32'd10, error);
    apb_write(CTRL, ENABLE | SEARCH, error);
    check(!error && !relock && enable && !fast_relock, "relock to running with search",
          $sformatf("error %b relock %b fast %b", error, relock, fast_relock));
    apb_write(CTRL, ENABLE | RELOCK, error);

    // disable from relock
    apb_write(CTRL, 32'd0, error);
    check(!error && !enable && !relock && !fast_relock, "disable", "still enabled");

    // status follows the loop, through the synchronisers
    lock = 1'b1;
    ref_lost = 1'b1;
    repeat (3) @(posedge pclk);
    apb_read(STATUS, data, error);
    check(data[1:0] == 2'b11, "status", $sformatf("status %h", data));

    apb_read(5'h14, data, error);
    check(error, "unknown address", "no pslverr");

    $display("pll_regs: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
