`timescale 1ns / 1ps

module tb_reset_sync;

  localparam int TRIALS = 200;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        bus_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [3:0]  nint = 4'd9;
  logic [23:0] nfrac = 24'd13931800;
  logic [2:0]  band_cfg = 3'd4;
  logic        dither_en = 1'b0;
  logic [23:0] start_acc1 = 24'h400000;
  logic [23:0] start_acc2 = 24'hC00000;
  logic        start_carry1 = 1'b1;
  logic        start_carry2 = 1'b0;
  logic [2:0]  p, band, ss, search_band;
  logic [1:0]  preset;
  logic        cp_hold, sel, mux_reset, lock, ref_lost, band_fail, search_done;
  logic        bus_rst_n;

  pll_ctrl #(.P_RESET(3'd1), .WARM_START(1'b1)) dut (
      .*, .enable(1'b1), .relock(1'b0), .fast_relock(1'b1), .band_search_en(1'b0), .mux_ack(1'b0));

  reset_sync bus_reset (.clk(bus_clk), .rst_n(rst_n), .rst_sync_n(bus_rst_n));

  int passed = 0;
  int failed = 0;
  int seed = 5;

  task automatic check(input bit ok, input string name, input string detail);
    if (ok) begin
      passed++;
      $display("PASS reset_sync %s", name);
    end else begin
      failed++;
      $display("FAIL reset_sync %s: %s", name, detail);
    end
  endtask

  // three unrelated clocks: reference 20 ns, divider 17.3 ns, bus 10.7 ns
  always #10 ref_clk = ~ref_clk;
  always #8.65 div_clk = ~div_clk;
  always #5.35 bus_clk = ~bus_clk;

  // rising edges counted from the release, each domain's flags read 0.5 ns after its edge
  bit counting = 1'b0;
  int div_edges, ref_edges, bus_edges;
  int load_edge, hold_edge, hold_fall_after, code_edge, ref_release_edge, div_release_edge, bus_release_edge;

  always @(posedge div_clk) if (counting) begin
    div_edges++;
    #0.5;
    if (dut.modulator_started && load_edge < 0) load_edge = div_edges;
    if (!cp_hold && hold_edge < 0) hold_edge = div_edges;
    if (p != 3'd1 && code_edge < 0) code_edge = div_edges;
    if (dut.div_rst_n && div_release_edge < 0) div_release_edge = div_edges;
  end

  // the pump is released on a falling edge, so that edge is counted against the rising edges
  always @(negedge div_clk) if (counting) begin
    #0.5 if (!cp_hold && hold_fall_after < 0) hold_fall_after = div_edges;
  end

  always @(posedge ref_clk) if (counting) begin
    ref_edges++;
    #0.5 if (dut.ref_rst_n && ref_release_edge < 0) ref_release_edge = ref_edges;
  end

  always @(posedge bus_clk) if (counting) begin
    bus_edges++;
    #0.5 if (bus_rst_n && bus_release_edge < 0) bus_release_edge = bus_edges;
  end

  initial begin
    int bad_load, bad_ref, bad_bus, unknown;
    bad_load = 0;
    bad_ref = 0;
    bad_bus = 0;
    unknown = 0;
    for (int trial = 0; trial < TRIALS; trial++) begin
      // release at a random phase against all three clocks, off the 50 ps grid that holds every edge
      #(real'($urandom(seed) % 200000) / 1000.0);
      rst_n = 1'b0;
      #(5.0 + real'($urandom(seed) % 40000) / 1000.0);
      if (longint'($realtime * 1000.0) % 50 == 0) #0.013;
      div_edges = 0;
      ref_edges = 0;
      bus_edges = 0;
      load_edge = -1;
      hold_edge = -1;
      hold_fall_after = -1;
      code_edge = -1;
      ref_release_edge = -1;
      div_release_edge = -1;
      bus_release_edge = -1;
      if ((^{p, cp_hold, band, ss, preset, sel, mux_reset, lock, ref_lost, bus_rst_n}) === 1'bx) unknown++;
      counting = 1'b1;
      rst_n = 1'b1;
      #200;
      counting = 1'b0;
      if ((^{p, cp_hold, band, ss, preset, sel, mux_reset, lock, ref_lost, bus_rst_n}) === 1'bx) unknown++;
      // y from the start state is 2, so p moves from 1 to 3 on the load edge
      if (load_edge != 3 || hold_fall_after != 2 || hold_edge != 3 || code_edge != 3 || div_release_edge != 2)
      begin
        bad_load++;
        if (bad_load <= 3)
          $display("  trial %0d: divider release %0d, load %0d, hold off after %0d, new code %0d", trial,
                   div_release_edge, load_edge, hold_fall_after, code_edge);
      end
      if (ref_release_edge != 2) bad_ref++;
      if (bus_release_edge != 2) bad_bus++;
    end
    check(bad_load == 0, "divider domain: pump released after edge 2, modulator loads on edge 3",
          $sformatf("%0d of %0d releases elsewhere", bad_load, TRIALS));
    check(bad_ref == 0, "reference domain releases on edge 2",
          $sformatf("%0d of %0d releases elsewhere", bad_ref, TRIALS));
    check(bad_bus == 0, "bus domain releases on edge 2", $sformatf("%0d of %0d releases elsewhere", bad_bus,
                                                                    TRIALS));
    check(unknown == 0, "outputs known", $sformatf("%0d samples with X or Z", unknown));
    $display("reset_sync: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
