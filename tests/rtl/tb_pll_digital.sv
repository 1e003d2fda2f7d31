`timescale 1ns / 1ps

module tb_pll_digital;

  localparam realtime TREF = 20.0;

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
  logic        ref_clk = 1'b1;
  logic        div_clk = 1'b0;
  logic        mux_ack;
  logic [2:0]  p, band, ss;
  logic [1:0]  preset;
  logic        cp_hold, sel, mux_reset;

  pll_digital dut (.*);

  localparam logic [4:0] CTRL = 5'h00, NINT = 5'h04, NFRAC = 5'h08, BAND = 5'h0C, STATUS = 5'h10;
  localparam logic [31:0] ENABLE = 32'h1, RELOCK = 32'h2, FAST = 32'h4, SEARCH = 32'h10;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string name, input string detail);
    if (ok) begin
      passed++;
      $display("PASS pll_digital %s", name);
    end else begin
      failed++;
      $display("FAIL pll_digital %s: %s", name, detail);
    end
  endtask

  // bus clock 10.3 ns, unrelated to the reference
  always #5.15 pclk = ~pclk;
  always #(TREF / 2) ref_clk = ~ref_clk;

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

  task automatic apb_read(input logic [4:0] address, output logic [31:0] data);
    @(posedge pclk);
    #1 psel = 1'b1;
    pwrite = 1'b0;
    paddr = address;
    @(posedge pclk);
    #1 penable = 1'b1;
    #1 data = prdata;
    @(posedge pclk);
    #1 psel = 1'b0;
    penable = 1'b0;
  endtask

  // Ideal loop: while the modulator runs, each divider cycle lasts 8 + p periods of a ring at N times the
  // reference, otherwise the divider runs at the reference rate. The ring stops 60 ns after ss reaches 0.
  real     ratio = 9.8304;
  realtime ss_off_at = 0.0;
  int      divider_edges = 0;
  real     code_sum = 0.0;

  always @(ss) if (ss == 3'd0) ss_off_at = $realtime;

  initial begin
    #(TREF / 2 + 1);
    forever begin
      if (ss != 3'd0 || $realtime - ss_off_at < 60.0) begin
        realtime period;
        div_clk = 1'b1;
        #1.5 div_clk = 1'b0;
        divider_edges++;
        code_sum += real'(p);
        period = dut.u_ctrl.modulator_started ? (8 + int'(p)) * TREF / ratio : TREF;
        #(period - 1.5);
      end else begin
        #TREF;
      end
    end
  end

  // clock mux: ack follows sel after two loop-clock edges, and the reset clears it
  logic [1:0] mux_pipe = '0;

  always @(posedge div_clk or posedge mux_reset) begin
    if (mux_reset) mux_pipe <= '0;
    else           mux_pipe <= {mux_pipe[0], sel};
  end

  assign mux_ack = mux_pipe[1];

  function automatic bit outputs_known();
    return (^{prdata, pready, pslverr, p, cp_hold, band, ss, preset, sel, mux_reset}) !== 1'bx;
  endfunction

  task automatic wait_locked(input string name);
    logic [31:0] status;
    int cycles;
    for (cycles = 0; cycles < 3000 && !(sel && mux_ack); cycles++) @(posedge ref_clk);
    apb_read(STATUS, status);
    check(sel && mux_ack && !cp_hold && status[0] && status[9:8] == 2'd1, {name, " reaches lock"},
          $sformatf("after %0d cycles sel %b ack %b hold %b status %h", cycles, sel, mux_ack, cp_hold, status));
  endtask

  // mean modulus over the next edges, against the ratio
  task automatic check_ratio(input real expected, input string name);
    int first;
    real sum_before;
    first = divider_edges;
    sum_before = code_sum;
    while (divider_edges < first + 4000) @(posedge div_clk);
    #2;
    begin
      real mean;
      mean = 8.0 + (code_sum - sum_before) / real'(divider_edges - first);
      check(mean > expected - 0.002 && mean < expected + 0.002, name,
            $sformatf("mean modulus %.5f against %.5f", mean, expected));
    end
  endtask

  initial begin
    logic [31:0] data;
    bit error;

    #37 por_n = 1'b1;
    repeat (4) @(posedge pclk);
    check(outputs_known(), "outputs known after reset", "X or Z on an output");

    // start with search
    apb_write(NINT, 32'd9, error);
    apb_write(NFRAC, 32'd13931800, error);
    apb_write(CTRL, ENABLE | SEARCH, error);
    check(!error, "enable", "refused");
    wait_locked("start");
    apb_read(BAND, data);
    check(data[8] && data[2:0] == band, "search leaves a valid band", $sformatf("band register %h, band %0d",
                                                                          data, band));
    check_ratio(9.8304, "ratio 9.8304");

    // relock: loop open at vmid, regulator up, output back on the reference
    apb_write(CTRL, ENABLE | RELOCK, error);
    repeat (12) @(posedge ref_clk);
    apb_read(STATUS, data);
    check(!error && data[9:8] == 2'd2 && cp_hold && !sel && !mux_ack && preset == 2'b10 && ss == 3'd7,
          "relock", $sformatf("status %h hold %b sel %b ack %b preset %b ss %0d", data, cp_hold, sel, mux_ack,
                              preset, ss));

    // new ratio: a fast relock is refused until the band is valid again
    apb_write(NINT, 32'd11, error);
    apb_write(NFRAC, 32'd16609444, error);   // round(0.99 * 2^24)
    apb_write(CTRL, ENABLE | FAST, error);
    repeat (12) @(posedge ref_clk);
    apb_read(STATUS, data);
    check(error && data[9:8] == 2'd2 && data[5] && cp_hold && p == 3'd2, "fast relock refused without a band",
          $sformatf("error %b status %h hold %b p %0d", error, data, cp_hold, p));

    apb_write(BAND, 32'd3, error);
    ratio = 11.99;
    apb_write(CTRL, ENABLE | FAST, error);
    check(!error, "fast relock accepted with a band", "refused");
    begin
      int edges;
      edges = 0;
      while (cp_hold && edges < 20) begin
        @(posedge div_clk);
        #1 edges++;
      end
      check(!cp_hold && band == 3'd3 && preset == 2'b00 && dut.u_ctrl.nint_loop == 4'd11, "fast relock closes",
            $sformatf("hold %b band %0d preset %b ratio %0d", cp_hold, band, preset, dut.u_ctrl.nint_loop));
    end
    wait_locked("fast relock");
    check_ratio(11.99, "ratio changed through relock to 11.99");

    // relock without the fast bit: band search first
    apb_write(CTRL, ENABLE | RELOCK, error);
    apb_write(NINT, 32'd10, error);
    apb_write(NFRAC, 32'd0, error);
    ratio = 10.0;
    repeat (12) @(posedge ref_clk);
    apb_write(CTRL, ENABLE | SEARCH, error);
    check(!error, "relock to search accepted", "refused");
    begin
      bit searched;
      searched = 1'b0;
      for (int k = 0; k < 200; k++) begin
        @(posedge ref_clk);
        #2 if (cp_hold && ss == 3'd7 && dut.u_ctrl.search_start) searched = 1'b1;
      end
      check(searched, "relock runs the band search", "no search seen");
    end
    wait_locked("relock with search");
    check_ratio(10.0, "ratio 10.0 after relock with search");

    // disable: sel, then the regulator, then the mux reset
    apb_write(CTRL, 32'd0, error);
    begin
      int sel_low_at, ss_off_cycle, reset_at;
      sel_low_at = -1;
      ss_off_cycle = -1;
      reset_at = -1;
      for (int k = 0; k < 120; k++) begin
        @(posedge ref_clk);
        #2 if (!sel && sel_low_at < 0) sel_low_at = k;
        if (ss == 3'd0 && ss_off_cycle < 0) ss_off_cycle = k;
        if (mux_reset && reset_at < 0) reset_at = k;
      end
      check(sel_low_at >= 0 && ss_off_cycle > sel_low_at && reset_at >= ss_off_cycle + 64 && !mux_ack,
            "disable", $sformatf("sel low at %0d, ss off at %0d, mux_reset at %0d", sel_low_at, ss_off_cycle,
                                 reset_at));
    end

    $display("pll_digital: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
