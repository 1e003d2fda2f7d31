`timescale 1ns / 1ps

module tb_pll_ctrl;

  localparam realtime TREF = 20.0;

  logic        ref_clk = 1'b1;
  logic        div_clk = 1'b0;
  logic [3:0]  nint = 4'd9;
  logic [23:0] nfrac = 24'd13931800;
  logic [2:0]  band_cfg = 3'd5;
  logic        dither_en = 1'b0;
  logic [23:0] start_acc1 = 24'h400000;
  logic [23:0] start_acc2 = 24'hC00000;
  logic        start_carry1 = 1'b1;
  logic        start_carry2 = 1'b0;

  // warm start, as co-simulated
  logic        warm_rst_n = 1'b1;
  logic [2:0]  p, band, ss, search_band;
  logic [1:0]  preset;
  logic        cp_hold, sel, mux_reset, lock, ref_lost, band_fail, search_done;

  pll_ctrl #(.P_RESET(3'd1), .WARM_START(1'b1)) warm (
      .rst_n(warm_rst_n), .enable(1'b1), .relock(1'b0), .fast_relock(1'b1), .band_search_en(1'b0),
      .mux_ack(1'b0), .*);

  // cold start
  logic        cold_rst_n = 1'b1;
  logic        enable = 1'b0;
  logic        band_search_en = 1'b0;
  logic [2:0]  cold_p, cold_band, cold_ss, cold_search_band;
  logic [1:0]  cold_preset;
  logic        cold_hold, cold_sel, cold_mux_reset, cold_lock, cold_ref_lost, cold_band_fail, cold_search_done;

  pll_ctrl #(.P_RESET(3'd1)) cold (
      .ref_clk, .div_clk, .rst_n(cold_rst_n), .enable, .relock(1'b0), .fast_relock(1'b0), .nint, .nfrac,
      .band_cfg, .band_search_en, .dither_en, .start_acc1, .start_acc2, .start_carry1, .start_carry2,
      .mux_ack(1'b0), .p(cold_p), .cp_hold(cold_hold), .band(cold_band), .ss(cold_ss), .preset(cold_preset),
      .sel(cold_sel), .mux_reset(cold_mux_reset), .lock(cold_lock), .ref_lost(cold_ref_lost),
      .band_fail(cold_band_fail), .search_done(cold_search_done), .search_band(cold_search_band));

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
  function automatic bit warm_known();
    return (^{p, cp_hold, band, ss, preset, sel, mux_reset, lock, ref_lost}) !== 1'bx;
  endfunction

  function automatic bit cold_known();
    return (^{cold_p, cold_hold, cold_band, cold_ss, cold_preset, cold_sel, cold_mux_reset, cold_lock,
              cold_ref_lost}) !== 1'bx;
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

  initial begin
    int lock_cycles;
    bit hold_seen;
    int ramp_ok;
    logic [2:0] codes[3];
    logic holds[3];

    // warm start: regulator up, band given, pump held until the modulator loads on divider edge 3
    @(negedge ref_clk);
    #2 warm_rst_n = 1'b0;
    #1 warm_rst_n = 1'b1;
    check(warm_known(), "warm start outputs known after reset", "X or Z on an output");
    check(p == 3'd1 && ss == 3'd7 && band == 3'd5 && preset == 2'b00 && cp_hold && !mux_reset && !sel,
          "warm start reset", $sformatf("p %0d ss %0d band %0d preset %b hold %b mux_reset %b sel %b",
                                        p, ss, band, preset, cp_hold, mux_reset, sel));
    div_running = 1'b1;
    for (int edge_number = 0; edge_number < 3; edge_number++) begin
      @(posedge div_clk);
      #1 codes[edge_number] = p;
      holds[edge_number] = cp_hold;
    end
    // y from the start state: c1 + carry(acc2 + acc1) - c2 = 1 + 1 - 0
    check(codes[0] == 3'd1 && codes[1] == 3'd1 && codes[2] == 3'(9 + 2 - 8), "warm start loads on edge 3",
          $sformatf("p %0d %0d %0d after divider edges 1 to 3", codes[0], codes[1], codes[2]));
    check(holds[0] && holds[1] && !holds[2], "warm start pump released on edge 3",
          $sformatf("cp_hold %b %b %b after divider edges 1 to 3", holds[0], holds[1], holds[2]));
    hold_seen = 1'b0;
    lock_cycles = 0;
    while (!lock && lock_cycles < 300) begin
      @(posedge ref_clk);
      #2 if (cp_hold) hold_seen = 1'b1;
      lock_cycles++;
    end
    check(!hold_seen, "warm start pump active", "cp_hold during the locked run");
    check(lock && lock_cycles >= 128 && lock_cycles <= 145, "warm start lock",
          $sformatf("lock after %0d reference cycles", lock_cycles));
    repeat (3) @(posedge ref_clk);
    #2 check(sel, "sel after lock", "sel stayed on the reference");

    // reference lost: pump frozen, sel stays on the loop clock
    force ref_clk = 1'b0;
    repeat (5) @(posedge div_clk);
    #2 check(cp_hold && ref_lost && sel, "reference lost", $sformatf("hold %b ref_lost %b sel %b",
                                                                 cp_hold, ref_lost, sel));
    release ref_clk;

    // cold start: regulator off, mux reset only after the ack timeout and the drain time, then the ramp
    div_running = 1'b0;
    enable = 1'b1;
    @(negedge ref_clk);
    #2 cold_rst_n = 1'b0;
    #1 cold_rst_n = 1'b1;
    check(cold_known(), "normal start outputs known after reset",
          $sformatf("p %b hold %b band %b ss %b preset %b sel %b mux_reset %b lock %b ref_lost %b", cold_p,
                    cold_hold, cold_band, cold_ss, cold_preset, cold_sel, cold_mux_reset, cold_lock,
                    cold_ref_lost));
    check(cold_ss == 3'd0 && cold_hold && cold_preset == 2'b10 && !cold_mux_reset && !cold_sel,
          "normal start reset", $sformatf("ss %0d hold %b preset %b mux_reset %b", cold_ss, cold_hold,
                                          cold_preset, cold_mux_reset));
    begin
      int cycles, reset_at, ramp_at;
      reset_at = -1;
      ramp_at = -1;
      for (cycles = 0; cycles < 200 && ramp_at < 0; cycles++) begin
        @(posedge ref_clk);
        #2 if (cold_mux_reset && reset_at < 0) reset_at = cycles;
        if (reset_at >= 0 && !cold_mux_reset) ramp_at = cycles;
      end
      // 2 reset synchroniser, 4 ack settle, 64 drain cycles
      check(reset_at >= 70 && reset_at <= 74 && ramp_at == reset_at + 1 && cold_ss == 3'd0,
            "mux reset before the ramp", $sformatf("mux_reset at %0d, released at %0d", reset_at, ramp_at));
    end
    // ss is registered after the ramp counter, one cycle late
    ramp_ok = 1;
    @(posedge ref_clk);
    for (int step = 0; step < 7; step++) begin
      repeat (25) @(posedge ref_clk);
      #2 if (cold_ss != 3'(step + 1)) ramp_ok = 0;
      if (cold_mux_reset) ramp_ok = 0;
    end
    check(ramp_ok == 1, "soft-start steps", "ss did not step every 25 reference cycles");
    div_running = 1'b1;
    repeat (30) @(posedge ref_clk);
    #2 check(cold_ss == 3'd7 && cold_hold && cold_preset == 2'b10, "normal start waits for the regulator",
             $sformatf("ss %0d hold %b preset %b", cold_ss, cold_hold, cold_preset));
    repeat (230) @(posedge ref_clk);
    #2 check(cold_ss == 3'd7 && !cold_hold && cold_preset == 2'b00, "normal start closes",
             $sformatf("ss %0d hold %b preset %b", cold_ss, cold_hold, cold_preset));

    // normal start with band search: a divider at the reference rate whatever the band ends on code 0
    band_search_en = 1'b1;
    div_running = 1'b0;
    @(negedge ref_clk);
    #2 cold_rst_n = 1'b0;
    #1 cold_rst_n = 1'b1;
    div_running = 1'b1;
    begin
      bit closed, preset_seen;
      closed = 1'b0;
      preset_seen = 1'b0;
      for (int k = 0; k < 1500 && !closed; k++) begin
        @(posedge ref_clk);
        #2 if (cold_ss == 3'd7 && cold_preset != 2'b00 && cold_hold) preset_seen = 1'b1;
        if (!cold_hold) closed = 1'b1;
      end
      check(closed && preset_seen && cold_preset == 2'b00 && cold_band == 3'd0 && !cold_band_fail
            && cold_search_done && cold_search_band == 3'd0, "normal start with search",
            $sformatf("closed %b band %0d fail %b", closed, cold_band, cold_band_fail));
    end

    $display("pll_ctrl: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
