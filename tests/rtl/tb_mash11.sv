`timescale 1ns / 1ps

module tb_mash11;

  localparam int CYCLES = 1 << 16;
  localparam real SCALE = 16777216.0;

  logic              clk = 1'b0;
  logic              rst_n = 1'b1;
  logic [3:0]        nint = 4'd9;
  logic [23:0]       frac = '0;
  logic              dither_en = 1'b0;
  logic              load = 1'b0;
  logic [23:0]       start_acc1 = '0;
  logic [23:0]       start_acc2 = '0;
  logic              start_carry1 = 1'b0;
  logic              start_carry2 = 1'b0;
  logic signed [2:0] y;
  logic [2:0]        p;

  mash11 #(.P_RESET(3'd5)) dut (.*);

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string name, input string detail);
    if (ok) begin
      passed++;
      $display("PASS mash11 %s", name);
    end else begin
      failed++;
      $display("FAIL mash11 %s: %s", name, detail);
    end
  endtask

  task automatic tick();
    #4 clk = 1'b1;
    #4 clk = 1'b0;
  endtask

  task automatic restart();
    rst_n = 1'b0;
    #3 rst_n = 1'b1;
    #1;
  endtask

  // Mean, range, bounded phase and the divider code over one long run
  task automatic run_stats(input logic [23:0] f, input bit dither, input logic [3:0] ni, input string name);
    longint sum_y = 0;
    real phase, worst_phase, mean, target;
    bit in_range = 1'b1;
    bit code_ok = 1'b1;
    frac = f;
    dither_en = dither;
    nint = ni;
    restart();
    target = real'(f) / SCALE;
    phase = 0.0;
    worst_phase = 0.0;
    for (int k = 0; k < CYCLES; k++) begin
      tick();
      if (y < -1 || y > 2) in_range = 1'b0;
      if (int'(p) != int'(ni) + int'(y) - 8) code_ok = 1'b0;
      sum_y += y;
      phase += real'(y) - target;
      if (phase > worst_phase) worst_phase = phase;
      if (-phase > worst_phase) worst_phase = -phase;
    end
    mean = real'(sum_y) / real'(CYCLES);
    check((mean - target) < 1e-4 && (target - mean) < 1e-4, {name, " mean"},
          $sformatf("mean %.8f against %.8f", mean, target));
    check(in_range, {name, " range"}, "y left -1..2");
    check(worst_phase <= 2.0, {name, " phase"}, $sformatf("sum of y - F/2^24 reached %.4f", worst_phase));
    check(code_ok, {name, " code"}, "p differs from NI + y - 8");
  endtask

  // Textbook MASH 1-1 (second stage on the new residue), one edge earlier than the pipeline
  task automatic run_reference(input logic [23:0] f, input string name);
    longint a1 = 0, a2 = 0;
    int c1, c2, c2_old = 0;
    int expected = 0;
    bit match = 1'b1;
    frac = f;
    dither_en = 1'b0;
    restart();
    for (int k = 0; k < 4096; k++) begin
      tick();
      if (int'(y) != expected) match = 1'b0;
      a1 += f;
      c1 = int'(a1 >> 24);
      a1 &= 64'hFFFFFF;
      a2 += a1;
      c2 = int'(a2 >> 24);
      a2 &= 64'hFFFFFF;
      expected = c1 + c2 - c2_old;
      c2_old = c2;
    end
    check(match, {name, " reference"}, "y differs from the textbook sequence delayed one edge");
  endtask

  initial begin
    // reset value of the code
    restart();
    check(p == 3'd5, "reset code", $sformatf("p = %0d", p));

    run_stats(24'(longint'(0.8304 * SCALE + 0.5)), 1'b0, 4'd9, "F=0.8304");
    run_stats(24'(longint'(0.03168 * SCALE + 0.5)), 1'b0, 4'd9, "F=0.03168");
    run_stats(24'(longint'(0.8304 * SCALE + 0.5)), 1'b1, 4'd9, "F=0.8304 dither");
    run_stats(24'(longint'(0.03168 * SCALE + 0.5)), 1'b1, 4'd9, "F=0.03168 dither");
    run_stats(24'h800000, 1'b0, 4'd10, "F=0.5");
    run_stats(24'h000001, 1'b0, 4'd12, "F=2^-24");
    run_stats(24'hFFFFFF, 1'b1, 4'd12, "F=1-2^-24 dither");
    run_stats(24'h555555, 1'b0, 4'd11, "F=1/3");
    run_stats(24'h000000, 1'b0, 4'd11, "F=0");

    // F = 2^23: first stage carry of period 2, output of period 4 (the second stage fills every fourth edge)
    begin
      logic signed [2:0] seq[0:63];
      logic carry_seq[0:63];
      bit carry_two, period_four, shorter;
      carry_two = 1'b1;
      period_four = 1'b1;
      shorter = 1'b1;
      frac = 24'h800000;
      dither_en = 1'b0;
      restart();
      for (int k = 0; k < 64; k++) begin
        tick();
        seq[k] = y;
        carry_seq[k] = dut.carry1;
      end
      for (int k = 8; k < 58; k++) begin
        if (carry_seq[k] != carry_seq[k + 2] || carry_seq[k] == carry_seq[k + 1]) carry_two = 1'b0;
        if (seq[k] != seq[k + 4]) period_four = 1'b0;
        if (seq[k] != seq[k + 2]) shorter = 1'b0;
      end
      check(carry_two, "F=0.5 first stage period", "first stage carry is not periodic with period 2");
      check(period_four && !shorter, "F=0.5 output period", "output is not periodic with period exactly 4");
    end

    run_reference(24'(longint'(0.8304 * SCALE + 0.5)), "F=0.8304");
    run_reference(24'h123457, "F=0x123457");

    // load: an edge with load high continues from the start state
    begin
      logic signed [2:0] free_run[0:31];
      logic signed [2:0] loaded[0:31];
      logic [23:0] snap_acc1, snap_acc2;
      logic snap_c1, snap_c2;
      bit match;
      match = 1'b1;
      frac = 24'(longint'(0.03168 * SCALE + 0.5));
      dither_en = 1'b0;
      nint = 4'd9;
      restart();
      for (int k = 0; k < 1000; k++) tick();
      snap_acc1 = dut.acc1;
      snap_acc2 = dut.acc2;
      snap_c1 = dut.carry1;
      snap_c2 = dut.carry2;
      for (int k = 0; k < 32; k++) begin
        tick();
        free_run[k] = y;
      end
      restart();
      for (int k = 0; k < 17; k++) tick();
      start_acc1 = snap_acc1;
      start_acc2 = snap_acc2;
      start_carry1 = snap_c1;
      start_carry2 = snap_c2;
      load = 1'b1;
      tick();
      loaded[0] = y;
      load = 1'b0;
      for (int k = 1; k < 32; k++) begin
        tick();
        loaded[k] = y;
      end
      for (int k = 0; k < 32; k++) if (free_run[k] != loaded[k]) match = 1'b0;
      check(match, "load", "sequence after load differs from the free run from the same state");
    end

    $display("mash11: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
