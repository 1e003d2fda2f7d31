`timescale 1ns / 1ps

module tb_pll_sequence;

  localparam realtime TREF = 20.0;

  logic        ref_clk = 1'b1;
  logic        div_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        enable = 1'b0;
  logic        relock = 1'b0;
  logic        fast_relock = 1'b0;
  logic [3:0]  nint = 4'd9;
  logic [23:0] nfrac = 24'd13931800;
  logic [2:0]  band_cfg = 3'd4;
  logic        band_search_en = 1'b0;
  logic        dither_en = 1'b0;
  logic [23:0] start_acc1 = '0;
  logic [23:0] start_acc2 = '0;
  logic        start_carry1 = 1'b0;
  logic        start_carry2 = 1'b0;
  logic        mux_ack = 1'b0;
  logic [2:0]  p, band, ss, search_band;
  logic [1:0]  preset;
  logic        cp_hold, sel, mux_reset, lock, ref_lost, band_fail, search_done;

  pll_ctrl #(.P_RESET(3'd1)) dut (.*);

  int passed = 0;
  int failed = 0;
  int seed = 7;

  task automatic check(input bit ok, input string name, input string detail);
    if (ok) begin
      passed++;
      $display("PASS pll_sequence %s", name);
    end else begin
      failed++;
      $display("FAIL pll_sequence %s: %s", name, detail);
    end
  endtask

  always #(TREF / 2) ref_clk = ~ref_clk;

  // Ring and divider: the ring runs while ss is above 0 and for 60 ns after (vreg collapsing), unless
  // stopped by the test. The divider runs at the reference rate, 1 ns after its edges.
  bit      ring_stopped = 1'b0;
  realtime ss_off_at = 0.0;

  always @(ss) if (ss == 3'd0) ss_off_at = $realtime;

  initial begin
    #(TREF / 2 + 1);
    forever begin
      if (!ring_stopped && (ss != 3'd0 || $realtime - ss_off_at < 60.0)) begin
        div_clk = 1'b1;
        #4 div_clk = 1'b0;
        #(TREF - 4);
      end else begin
        #TREF;
      end
    end
  end

  // Clock mux: ack follows sel after ack_edges loop-clock edges, and the reset clears it
  int ack_edges = 2;
  int ack_count = 0;

  always @(posedge div_clk or posedge mux_reset) begin
    if (mux_reset) begin
      mux_ack <= 1'b0;
      ack_count = 0;
    end else if (mux_ack != sel) begin
      ack_count++;
      if (ack_count >= ack_edges) begin
        mux_ack <= sel;
        ack_count = 0;
      end
    end else begin
      ack_count = 0;
    end
  end

  // bus writes land at any phase of the reference
  task automatic bus_delay();
    #(real'($urandom(seed) % 20000) / 1000.0);
  endtask

  task automatic wait_locked(input string name);
    int cycles;
    for (cycles = 0; cycles < 2000 && !(sel && mux_ack); cycles++) @(posedge ref_clk);
    check(sel && mux_ack && lock && !cp_hold && ss == 3'd7, {name, " reaches lock"},
          $sformatf("after %0d cycles sel %b ack %b lock %b hold %b ss %0d", cycles, sel, mux_ack, lock,
                    cp_hold, ss));
  endtask

  // per-cycle trace of a stop, in reference cycles from the request
  int sel_low_at, ack_low_at, ss_off_cycle, reset_at;

  task automatic trace_stop(input int cycles);
    sel_low_at = -1;
    ack_low_at = -1;
    ss_off_cycle = -1;
    reset_at = -1;
    for (int k = 0; k < cycles; k++) begin
      @(posedge ref_clk);
      #2;
      if (!sel && sel_low_at < 0) sel_low_at = k;
      if (!mux_ack && ack_low_at < 0) ack_low_at = k;
      if (ss == 3'd0 && ss_off_cycle < 0) ss_off_cycle = k;
      if (mux_reset && reset_at < 0) reset_at = k;
    end
  endtask

  initial begin
    // power-on
    rst_n = 1'b0;
    #3 rst_n = 1'b1;
    enable = 1'b1;
    wait_locked("start");

    // disable with a slow mux: sel first, ss only after the ack, then the mux reset after the drain
    ack_edges = 10;
    bus_delay();
    enable = 1'b0;
    trace_stop(120);
    check(sel_low_at >= 0 && ack_low_at > sel_low_at + 5 && ss_off_cycle > ack_low_at
          && ss_off_cycle <= ack_low_at + 4, "disable waits for the ack",
          $sformatf("sel low at %0d, ack low at %0d, ss off at %0d", sel_low_at, ack_low_at, ss_off_cycle));
    check(reset_at >= ss_off_cycle + 64 && reset_at <= ss_off_cycle + 66, "mux reset after the drain",
          $sformatf("ss off at %0d, mux_reset at %0d", ss_off_cycle, reset_at));
    check(cp_hold && preset == 2'b10 && !sel, "disabled", $sformatf("hold %b preset %b sel %b",
                                                                   cp_hold, preset, sel));

    // restart, then disable with the loop clock stopped: the timeout stands in for the ack
    ack_edges = 2;
    enable = 1'b1;
    wait_locked("restart");
    ring_stopped = 1'b1;
    repeat (3) @(posedge ref_clk);
    bus_delay();
    enable = 1'b0;
    trace_stop(120);
    check(sel_low_at >= 0 && ack_low_at > ss_off_cycle && ss_off_cycle >= sel_low_at + 16
          && ss_off_cycle <= sel_low_at + 18, "disable times out on a stopped loop clock",
          $sformatf("sel low at %0d, ss off at %0d, ack low at %0d", sel_low_at, ss_off_cycle, ack_low_at));
    check(reset_at >= ss_off_cycle + 64 && reset_at <= ss_off_cycle + 66 && ack_low_at == reset_at,
          "mux reset after the timeout", $sformatf("ss off at %0d, mux_reset at %0d, ack low at %0d",
                                                    ss_off_cycle, reset_at, ack_low_at));
    ring_stopped = 1'b0;

    // reset asserted in lock: sel drops, mux_reset waits for the ack or timeout and the drain
    enable = 1'b1;
    wait_locked("start before reset");
    for (int trial = 0; trial < 4; trial++) begin
      realtime reset_length;
      int reset_seen_at;
      bus_delay();
      reset_length = trial == 0 ? 2.0 : real'($urandom(seed) % 200000) / 1000.0;
      rst_n = 1'b0;
      #0.1 check(!mux_reset && !sel, $sformatf("reset in lock %0d at once", trial),
                 $sformatf("mux_reset %b sel %b", mux_reset, sel));
      #(reset_length - 0.1);
      check(!mux_reset, $sformatf("reset in lock %0d while held", trial), "mux_reset during the reset");
      rst_n = 1'b1;
      reset_seen_at = -1;
      for (int k = 0; k < 150 && reset_seen_at < 0; k++) begin
        @(posedge ref_clk);
        #2 if (mux_reset) reset_seen_at = k;
      end
      check(reset_seen_at >= 68 && reset_seen_at <= 90, $sformatf("reset in lock %0d mux reset late", trial),
            $sformatf("mux_reset %0d cycles after the release (length %.3f ns)", reset_seen_at, reset_length));
      wait_locked($sformatf("restart after reset %0d", trial));
    end

    // relock: loop open at vmid, regulator up, output back on the reference
    bus_delay();
    relock = 1'b1;
    repeat (6) @(posedge ref_clk);
    #2 check(cp_hold && !sel && preset == 2'b10 && ss == 3'd7 && !mux_reset, "relock opens the loop",
             $sformatf("hold %b sel %b preset %b ss %0d", cp_hold, sel, preset, ss));
    repeat (6) @(posedge ref_clk);
    #2 check(!mux_ack && ss == 3'd7, "relock hands the output back", $sformatf("ack %b ss %0d", mux_ack, ss));

    // a new ratio written in relock reaches the modulator only at the release
    nint = 4'd11;
    nfrac = 24'd123456;
    begin
      bit held;
      held = 1'b1;
      repeat (10) begin
        @(posedge div_clk);
        #1 if (p != 3'd1 || dut.modulator_started || dut.u_mash11.acc1 != '0) held = 1'b0;
      end
      check(held, "modulator held through relock", $sformatf("p %0d acc1 %0d", p, dut.u_mash11.acc1));
    end

    // fast relock: the pump acts from the modulator's first edge
    bus_delay();
    fast_relock = 1'b1;
    relock = 1'b0;
    begin
      int edges;
      edges = 0;
      while (cp_hold && edges < 20) begin
        @(posedge div_clk);
        #1 edges++;
      end
      check(!cp_hold && preset == 2'b00 && dut.modulator_started && dut.nint_loop == 4'd11
            && dut.nfrac_loop == 24'd123456, "fast relock loads the new ratio",
            $sformatf("hold %b after %0d divider edges, ratio %0d + %0d", cp_hold, edges, dut.nint_loop,
                      dut.nfrac_loop));
    end
    wait_locked("fast relock");

    // ratio written while running stays out of the divider domain until the next release
    nint = 4'd10;
    repeat (10) @(posedge div_clk);
    #1 check(dut.u_mash11.nint == 4'd11, "ratio held while running", $sformatf("modulator sees %0d",
                                                                              dut.u_mash11.nint));

    // relock back to running without the fast bit runs the band search first
    band_search_en = 1'b1;
    relock = 1'b1;
    repeat (10) @(posedge ref_clk);
    fast_relock = 1'b0;
    relock = 1'b0;
    begin
      bit searched;
      searched = 1'b0;
      for (int k = 0; k < 1500 && !search_done; k++) begin
        @(posedge ref_clk);
        #2 if (cp_hold && preset != 2'b00 && ss == 3'd7 && !mux_reset) searched = 1'b1;
      end
      check(searched && search_done && dut.nint_loop == 4'd10, "relock with search",
            $sformatf("searched %b done %b ratio %0d", searched, search_done, dut.nint_loop));
    end
    wait_locked("relock with search");

    $display("pll_sequence: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
