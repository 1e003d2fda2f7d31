`timescale 1ns / 1ps

module tb_pll_ctrl;

  localparam realtime TREF = 20.0;

  logic        ref_clk = 1'b1;
  logic        div_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        fast_relock = 1'b1;
  logic [3:0]  nint = 4'd9;
  logic [23:0] nfrac = 24'd13931800;
  logic [2:0]  band_cfg = 3'd5;
  logic        band_search_en = 1'b0;
  logic        dither_en = 1'b0;
  logic [23:0] start_acc1 = 24'h400000;
  logic [23:0] start_acc2 = 24'hC00000;
  logic        start_carry1 = 1'b1;
  logic        start_carry2 = 1'b0;
  logic [2:0]  p, band, ss;
  logic [1:0]  preset;
  logic        cp_hold, sel, mux_reset, lock, ref_lost, band_fail;

  pll_ctrl #(.P_RESET(3'd3)) dut (.*);

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string name, input string detail);
    if (ok) begin
      passed++;
      $display("PASS pll_ctrl %s", name);
    end else begin
      failed++;
      $display("FAIL pll_ctrl %s: %s", name, detail);
    end
  endtask

  // reduction XOR is X when any bit is X or Z
  function automatic bit outputs_known();
    return (^{p, cp_hold, band, ss, preset, sel, mux_reset, lock, ref_lost}) !== 1'bx;
  endfunction

  // reference rising edges at multiples of TREF, divider edges 1 ns later when running
  bit div_running = 1'b0;
  always #(TREF / 2) ref_clk = ~ref_clk;
  initial begin
    #(TREF / 2 + 1);
    forever begin
      if (div_running) begin
        div_clk = 1'b1;
        #4 div_clk = 1'b0;
        #(TREF - 4);
      end else begin
        #TREF;
      end
    end
  end

  task automatic reset_pulse();
    @(negedge ref_clk);
    #2 rst_n = 1'b0;
    #1 rst_n = 1'b1;
  endtask

  initial begin
    int lock_cycles;
    bit hold_seen;
    int ramp_ok;

    // fast relock
    reset_pulse();
    check(outputs_known(), "fast relock outputs known after reset", "X or Z on an output");
    check(p == 3'd3 && ss == 3'd7 && band == 3'd5 && preset == 2'b00 && !cp_hold && !mux_reset && !sel,
          "fast relock start", $sformatf("p %0d ss %0d band %0d preset %b hold %b mux_reset %b sel %b",
                                         p, ss, band, preset, cp_hold, mux_reset, sel));
    div_running = 1'b1;
    @(posedge div_clk);
    #1 begin
      // y from the start state: c1 + carry(acc2 + acc1) - c2 = 1 + 1 - 0
      check(p == 3'(9 + 2 - 8), "fast relock first code", $sformatf("p %0d after the first divider edge", p));
    end
    hold_seen = 1'b0;
    lock_cycles = 0;
    while (!lock && lock_cycles < 300) begin
      @(posedge ref_clk);
      #2 if (cp_hold) hold_seen = 1'b1;
      lock_cycles++;
    end
    check(!hold_seen, "fast relock pump active", "cp_hold during the locked run");
    check(lock && lock_cycles >= 128 && lock_cycles <= 140, "fast relock lock",
          $sformatf("lock after %0d reference cycles", lock_cycles));
    repeat (3) @(posedge ref_clk);
    #2 check(sel, "sel after lock", "sel stayed on the reference");

    // reference lost: pump frozen, sel stays on the loop clock
    begin
      bit mux_ok;
      force ref_clk = 1'b0;
      repeat (5) @(posedge div_clk);
      #2 check(cp_hold && ref_lost && sel, "reference lost", $sformatf("hold %b ref_lost %b sel %b",
                                                                   cp_hold, ref_lost, sel));
      release ref_clk;
    end

    // normal start: ramp with presets at vmid, then the loop closes
    fast_relock = 1'b0;
    div_running = 1'b0;
    reset_pulse();
    check(outputs_known(), "normal start outputs known after reset",
          $sformatf("p %b hold %b band %b ss %b preset %b sel %b mux_reset %b lock %b ref_lost %b",
                    p, cp_hold, band, ss, preset, sel, mux_reset, lock, ref_lost));
    check(ss == 3'd0 && cp_hold && preset == 2'b10 && mux_reset && !sel, "normal start reset",
          $sformatf("ss %0d hold %b preset %b mux_reset %b", ss, cp_hold, preset, mux_reset));
    ramp_ok = 1;
    for (int step = 0; step < 8; step++) begin
      repeat (25) @(posedge ref_clk);
      #2 if (ss != 3'(step + 1 > 7 ? 7 : step + 1) && step < 7) ramp_ok = 0;
      if (step == 1 && mux_reset) ramp_ok = 0;
    end
    check(ramp_ok == 1, "soft-start steps", "ss did not step every 25 reference cycles");
    repeat (3) @(posedge ref_clk);
    div_running = 1'b1;
    #2 check(ss == 3'd7 && !cp_hold && preset == 2'b00, "normal start closes",
             $sformatf("ss %0d hold %b preset %b", ss, cp_hold, preset));

    // normal start with band search: a divider at the reference rate whatever the band ends on code 0
    band_search_en = 1'b1;
    div_running = 1'b0;
    reset_pulse();
    div_running = 1'b1;
    begin
      bit closed, preset_seen;
      closed = 1'b0;
      preset_seen = 1'b0;
      for (int k = 0; k < 1000 && !closed; k++) begin
        @(posedge ref_clk);
        #2 if (ss == 3'd7 && preset != 2'b00 && cp_hold) preset_seen = 1'b1;
        if (!cp_hold) closed = 1'b1;
      end
      check(closed && preset_seen && preset == 2'b00 && band == 3'd0 && !band_fail, "normal start with search",
            $sformatf("closed %b band %0d fail %b", closed, band, band_fail));
    end

    $display("pll_ctrl: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
