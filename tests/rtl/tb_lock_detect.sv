`timescale 1ns / 1ps

module tb_lock_detect;

  localparam realtime TREF = 20.0;

  logic ref_clk = 1'b0;
  logic div_clk = 1'b0;
  logic rst_n = 1'b1;
  logic enable = 1'b1;
  logic lock;

  lock_detect dut (.*, .ref_rst_n(rst_n), .div_rst_n(rst_n));

  int passed = 0;
  int failed = 0;
  int seed = 11;

  task automatic check(input bit ok, input string name, input string detail);
    if (ok) begin
      passed++;
      $display("PASS lock_detect %s", name);
    end else begin
      failed++;
      $display("FAIL lock_detect %s: %s", name, detail);
    end
  endtask

  // reference rising edges at multiples of TREF
  always #(TREF / 2) ref_clk = ~ref_clk;

  // Divider: period tdiv, edges jittered uniformly by +-jitter_ps, skip_edges edges dropped on request
  realtime tdiv;
  realtime div_next;
  int jitter_ps;
  int skip_edges;
  int ref_cycles;

  always @(posedge ref_clk) ref_cycles++;

  initial begin
    tdiv = TREF;
    jitter_ps = 0;
    skip_edges = 0;
    div_next = TREF;
    forever begin
      realtime t;
      t = div_next + real'($dist_uniform(seed, -jitter_ps, jitter_ps)) / 1000.0;
      if (t > $realtime) #(t - $realtime);
      div_next = div_next + tdiv;
      if (skip_edges > 0) begin
        skip_edges--;
      end else begin
        div_clk = 1'b1;
        #4 div_clk = 1'b0;
      end
    end
  end

  task automatic wait_cycles(input int n);
    repeat (n) @(posedge ref_clk);
  endtask

  task automatic restart();
    @(negedge ref_clk);
    rst_n = 1'b0;
    #1 rst_n = 1'b1;
    ref_cycles = 0;
  endtask

  initial begin
    int lock_at;
    bit dropped;

    // locked divider, edges +-2 ns around the reference edge
    jitter_ps = 2000;
    restart();
    lock_at = -1;
    for (int k = 0; k < 200 && lock_at < 0; k++) begin
      @(posedge ref_clk);
      #1 if (lock) lock_at = ref_cycles;
    end
    check(lock_at >= 128 && lock_at <= 140, "lock time", $sformatf("lock after %0d reference cycles", lock_at));

    dropped = 1'b0;
    for (int k = 0; k < 10000; k++) begin
      @(posedge ref_clk);
      #1 if (!lock) dropped = 1'b1;
    end
    check(!dropped, "locked 10^4 cycles", "lock dropped on a locked divider");

    // two missing divider edges are a slip of 2
    skip_edges = 2;
    wait_cycles(8);
    #1 check(!lock, "slip of two", "lock held through two missing divider edges");

    // relock after the slip
    lock_at = -1;
    for (int k = 0; k < 200 && lock_at < 0; k++) begin
      @(posedge ref_clk);
      #1 if (lock) lock_at = k;
    end
    check(lock_at >= 120 && lock_at <= 140, "relock", $sformatf("relock after %0d reference cycles", lock_at));

    // 2.5% off in frequency drops lock within 90 cycles and never locks again
    tdiv = TREF * 1.025;
    wait_cycles(90);
    #1 check(!lock, "lock lost at 2.5%", "lock held with the divider 2.5% slow");
    dropped = 1'b0;
    for (int k = 0; k < 3000; k++) begin
      @(posedge ref_clk);
      #1 if (lock) dropped = 1'b1;
    end
    check(!dropped, "frequency error 2.5%", "lock on a divider 2.5% slow");

    // twice the reference rate, as in band search
    tdiv = TREF / 2.2;
    dropped = 1'b0;
    for (int k = 0; k < 3000; k++) begin
      @(posedge ref_clk);
      #1 if (lock) dropped = 1'b1;
    end
    check(!dropped, "divider 2.2x reference", "lock on a divider 2.2 times the reference");

    // disabled
    tdiv = TREF;
    enable = 1'b0;
    dropped = 1'b0;
    for (int k = 0; k < 500; k++) begin
      @(posedge ref_clk);
      #1 if (lock) dropped = 1'b1;
    end
    check(!dropped, "disabled", "lock while disabled");

    $display("lock_detect: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
