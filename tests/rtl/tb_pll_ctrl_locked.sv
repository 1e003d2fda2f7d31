`timescale 1ns / 1ps

module tb_pll_ctrl_locked;

  localparam realtime TREF = 20.0;
  localparam int CYCLES = 100000;

  logic        ref_clk = 1'b1;
  logic        div_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        fast_relock = 1'b1;
  logic [3:0]  nint;
  logic [23:0] nfrac;
  logic [2:0]  band_cfg = 3'd4;
  logic        band_search_en = 1'b0;
  logic        dither_en;
  logic [23:0] start_acc1 = '0;
  logic [23:0] start_acc2 = '0;
  logic        start_carry1 = 1'b0;
  logic        start_carry2 = 1'b0;
  logic [2:0]  p, band, ss;
  logic [1:0]  preset;
  logic        cp_hold, sel, mux_reset, lock, ref_lost, band_fail, search_done;
  logic [2:0]  search_band;

  pll_ctrl #(.P_RESET(3'd1), .WARM_START(1'b1)) dut (.*, .enable(1'b1), .relock(1'b0), .mux_ack(1'b0));

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string name, input string detail);
    if (ok) begin
      passed++;
      $display("PASS pll_ctrl_locked %s", name);
    end else begin
      failed++;
      $display("FAIL pll_ctrl_locked %s: %s", name, detail);
    end
  endtask

  // reference rising edges at multiples of TREF, from time 0
  always #(TREF / 2) ref_clk = ~ref_clk;

  // Ideal locked loop. Each divider cycle lasts 8 + p ring periods of TREF / N, so the divider edges wander
  // around the reference edges exactly as the modulator moves them.
  task automatic locked_run(input int ni, input real fraction, input bit dither, input string name);
    realtime tvco, t_edge, t_first;
    real worst_phase;
    int holds, lock_losses, lock_at, k;
    bit locked;
    nint = 4'(ni);
    nfrac = 24'(longint'(fraction * 16777216.0 + 0.5));
    dither_en = dither;
    tvco = TREF / (real'(ni) + real'(nfrac) / 16777216.0);

    // reset between two reference edges, first divider edge on the next reference edge after one cycle
    @(negedge ref_clk);
    rst_n = 1'b0;
    #1 rst_n = 1'b1;
    t_first = TREF * $ceil($realtime / TREF) + TREF;
    t_edge = t_first;
    holds = 0;
    lock_losses = 0;
    lock_at = -1;
    locked = 1'b0;
    worst_phase = 0.0;
    for (k = 0; k < CYCLES; k++) begin
      real phase;
      #(t_edge - $realtime);
      phase = t_edge - (t_first + k * TREF);
      if (phase < 0.0 ? -phase > worst_phase : phase > worst_phase) worst_phase = phase < 0.0 ? -phase : phase;
      div_clk = 1'b1;
      #1.5 div_clk = 1'b0;
      // divider edges 1 and 2 clock the reset synchroniser, with the pump held
      if (cp_hold && k >= 2) holds++;
      if (lock && !locked) begin
        locked = 1'b1;
        lock_at = k;
      end else if (!lock && locked) begin
        locked = 1'b0;
        lock_losses++;
      end
      // p was registered on this edge and sets the modulus of the cycle now starting. Until the modulator
      // loads on edge 3, the divider is kept on the reference.
      t_edge = t_edge + (k < 2 ? TREF : (8 + int'(p)) * tvco);
    end
    $display("  %s: phase within +-%.3f ns, lock after %0d cycles", name, worst_phase, lock_at);
    check(holds == 0, {name, " no cp_hold"}, $sformatf("cp_hold seen on %0d divider edges", holds));
    check(lock_at > 0 && lock_at < 140 && lock_losses == 0, {name, " lock held"},
          $sformatf("lock at %0d, %0d losses", lock_at, lock_losses));
  endtask

  initial begin
    locked_run(9, 0.8304, 1'b0, "N=9.8304");
    locked_run(9, 0.03168, 1'b0, "N=9.03168");
    locked_run(11, 0.99, 1'b1, "N=11.99 dither");
    $display("pll_ctrl_locked: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
