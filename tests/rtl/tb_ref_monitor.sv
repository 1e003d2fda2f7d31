`timescale 1ns / 1ps

module tb_ref_monitor;

  localparam realtime TREF = 20.0;

  logic ref_clk = 1'b1;
  logic div_clk = 1'b0;
  logic rst_n = 1'b1;
  logic ref_lost;

  ref_monitor dut (.*, .ref_rst_n(rst_n), .div_rst_n(rst_n));

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string name, input string detail);
    if (ok) begin
      passed++;
      $display("PASS ref_monitor %s", name);
    end else begin
      failed++;
      $display("FAIL ref_monitor %s: %s", name, detail);
    end
  endtask

  // reference, held at its level from stop_at until restart_at
  realtime ref_t0, stop_at, restart_at;
  realtime last_fall;
  logic [1:0] gray_before_fall;
  int rising_missed;

  // Divider: edges at t0 + k TREF + offset + jitter, jitter uniform in +-jitter_ps
  realtime div_offset;
  int jitter_ps;
  bit ambiguous_samples;
  int seed = 7;

  logic ref_ideal = 1'b1;

  always begin
    #(TREF / 2);
    ref_ideal = ~ref_ideal;
    if ($realtime < stop_at || $realtime >= restart_at) begin
      if (ref_clk && !ref_ideal) begin
        gray_before_fall = dut.gray;
        last_fall = $realtime;
      end
      ref_clk = ref_ideal;
    end else if (ref_ideal) begin
      rising_missed++;
    end
  end

  task automatic restart();
    rst_n = 1'b0;
    #0.5 rst_n = 1'b1;
  endtask

  // One divider edge near t_edge. A sample within 100 ps of a falling edge may resolve either way.
  task automatic divider_edge(input realtime t_edge);
    realtime t, next_fall;
    logic [1:0] old_count, new_count;
    bit near;
    t = t_edge + real'($dist_uniform(seed, -jitter_ps, jitter_ps)) / 1000.0;
    if (t > $realtime) #(t - $realtime);
    next_fall = last_fall + TREF;
    near = 1'b0;
    if ($realtime - last_fall < 0.1 && $realtime >= last_fall) begin
      near = 1'b1;
      old_count = gray_before_fall;
      new_count = dut.gray;
    end else if (next_fall - $realtime < 0.1 && $realtime < stop_at) begin
      near = 1'b1;
      old_count = dut.gray;
      new_count = {dut.gray[0], ~dut.gray[1]};
    end
    div_clk = 1'b1;
    #0.001;
    if (near && ambiguous_samples) dut.sample = ($urandom(seed) & 1) ? new_count : old_count;
    #3.999 div_clk = 1'b0;
  endtask

  task automatic healthy_run(input realtime offset, input int jitter, input string name);
    bit seen;
    realtime base;
    seen = 1'b0;
    stop_at = 1.0e12;
    restart_at = 1.0e12;
    jitter_ps = jitter;
    ambiguous_samples = 1'b1;
    restart();
    base = $realtime - ($realtime - ref_t0) + TREF * $ceil(($realtime - ref_t0) / TREF);
    for (int k = 1; k <= 10000; k++) begin
      divider_edge(base + k * TREF + offset);
      if (k > 4 && ref_lost) seen = 1'b1;
    end
    check(!seen, name, "ref_lost on a running reference");
  endtask

  // Stop the reference at a phase after a rising edge, count the rising edges it misses before ref_lost
  task automatic stop_run(input realtime phase, output int missed, output int release_edges);
    realtime base;
    int k;
    stop_at = 1.0e12;
    restart_at = 1.0e12;
    jitter_ps = 2000;
    ambiguous_samples = 1'b1;
    restart();
    base = ref_t0 + TREF * $ceil(($realtime - ref_t0) / TREF);
    for (k = 1; k <= 20; k++) divider_edge(base + k * TREF);
    stop_at = base + 20 * TREF + phase + 0.01;
    rising_missed = 0;
    missed = -1;
    for (k = 21; k <= 40 && missed < 0; k++) begin
      divider_edge(base + k * TREF);
      if (ref_lost) missed = rising_missed;
    end
    // restart on a rising edge and count divider edges until release
    restart_at = ref_t0 + TREF * $ceil(($realtime + 0.1 - ref_t0) / TREF) - TREF / 2;
    release_edges = -1;
    for (int j = 1; j <= 10 && release_edges < 0; j++) begin
      divider_edge(base + (k + j) * TREF);
      if (!ref_lost) release_edges = j;
    end
    stop_at = 1.0e12;
  endtask

  initial begin
    ref_t0 = 0.0;
    stop_at = 1.0e12;
    restart_at = 1.0e12;
    last_fall = -100.0;
    gray_before_fall = 2'b00;
    jitter_ps = 0;
    ambiguous_samples = 1'b0;
    #1;

    // divider on the aligned rising edges and straddling the falling edges, +-2 ns
    healthy_run(0.0, 2000, "locked, edges +-2 ns around the rising edge");
    healthy_run(TREF / 2, 2000, "edges +-2 ns around the falling edge");
    healthy_run(TREF / 2, 150, "edges +-150 ps around the falling edge");

    // reference stopped at 16 phases
    begin
      int missed, release_edges, worst;
      bit all_released;
      worst = 0;
      all_released = 1'b1;
      for (int n = 0; n < 16; n++) begin
        stop_run(TREF * n / 16.0, missed, release_edges);
        if (missed < 0 || missed > worst) worst = (missed < 0) ? 99 : missed;
        if (release_edges < 0 || release_edges > 3) all_released = 1'b0;
        $display("  stop phase %5.2f ns: ref_lost after %0d missed rising edges, released after %0d divider edges",
                 TREF * n / 16.0, missed, release_edges);
      end
      check(worst <= 4, "stopped reference", $sformatf("worst %0d missed edges", worst));
      check(all_released, "restarted reference", "ref_lost not released within 3 divider edges");
    end

    $display("ref_monitor: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
