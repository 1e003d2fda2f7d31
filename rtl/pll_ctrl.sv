// Loop control, first cut: start-up, band search, modulator, reference monitor and lock detector.
// In fast relock the regulator is already up and the band is known, so the loop is closed at reset release
// with ss at 7, presets off and the modulator starting from the given state on the first divider edge.
// Normal start runs soft-start with vctrl preset to vmid, then the band search (or takes band_cfg when the
// search is off), then closes the loop. The disable sequence (sel, mux ack, regulator) is not in this cut.
module pll_ctrl #(
    parameter logic [2:0] P_RESET = 3'd2  // divider code before the first divider edge
) (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        rst_n,

    // configuration, static while running
    input  logic        fast_relock,
    input  logic [3:0]  nint,
    input  logic [23:0] nfrac,
    input  logic [2:0]  band_cfg,
    input  logic        band_search_en,  // normal start only
    input  logic        dither_en,
    input  logic [23:0] start_acc1,
    input  logic [23:0] start_acc2,
    input  logic        start_carry1,
    input  logic        start_carry2,

    output logic [2:0]  p,          // divider code, modulus 8 + p
    output logic        cp_hold,
    output logic [2:0]  band,
    output logic [2:0]  ss,
    output logic [1:0]  preset,     // 00 none, 01 vlow, 10 vmid, 11 vhigh
    output logic        sel,        // clock mux: 0 reference, 1 loop
    output logic        mux_reset,
    output logic        lock,
    output logic        ref_lost,
    output logic        band_fail
);

  // start-up, reference domain
  logic       start_closed;
  logic       loop_closed;
  logic       ramp_done;
  logic [2:0] ramp_ss;
  logic       ring_started;
  logic       searching;
  logic       search_done;
  logic [2:0] search_band;
  logic [1:0] search_preset;

  soft_start u_soft_start (
      .ref_clk(ref_clk),
      .rst_n  (rst_n),
      .start  (!fast_relock),
      .ss     (ramp_ss),
      .done   (ramp_done)
  );

  assign searching = !fast_relock && band_search_en && ramp_done;

  band_search u_band_search (
      .ref_clk(ref_clk),
      .div_clk(div_clk),
      .rst_n  (rst_n),
      .start  (searching),
      .band   (search_band),
      .preset (search_preset),
      .done   (search_done),
      .fail   (band_fail)
  );

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      start_closed <= 1'b0;
      ring_started <= 1'b0;
      sel          <= 1'b0;
    end else begin
      start_closed <= band_search_en ? search_done : ramp_done;
      ring_started <= ramp_ss != 3'd0;
      if (lock) sel <= 1'b1;
    end
  end

  // Fast relock is static configuration, so these stay glitch-free and the pump acts on the first edge.
  assign loop_closed = fast_relock || start_closed;
  assign ss          = fast_relock ? 3'd7 : ramp_ss;
  assign band        = (fast_relock || !band_search_en) ? band_cfg : search_band;
  assign preset      = loop_closed ? 2'b00 : searching ? search_preset : 2'b10;
  // Reset the mux only while the ring is off. Fast relock starts with the ring running.
  assign mux_reset   = !fast_relock && !ring_started;

  // modulator, divider domain
  // rst_n reaches both domains without a synchroniser, so that fast relock starts on the first divider edge.
  // Its release must keep clear of both clocks' edges (recovery and removal checks in STA).
  logic mod_started;

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) mod_started <= 1'b0;
    else        mod_started <= 1'b1;
  end

  mash11 #(.P_RESET(P_RESET)) u_mash11 (
      .clk         (div_clk),
      .rst_n       (rst_n),
      .nint        (nint),
      .frac        (nfrac),
      .dither_en   (dither_en),
      .load        (!mod_started),
      .start_acc1  (start_acc1),
      .start_acc2  (start_acc2),
      .start_carry1(start_carry1),
      .start_carry2(start_carry2),
      /* verilator lint_off PINCONNECTEMPTY */
      .y           (),
      /* verilator lint_on PINCONNECTEMPTY */
      .p           (p)
  );

  // supervision
  ref_monitor u_ref_monitor (
      .ref_clk (ref_clk),
      .div_clk (div_clk),
      .rst_n   (rst_n),
      .ref_lost(ref_lost)
  );

  lock_detect u_lock_detect (
      .ref_clk(ref_clk),
      .div_clk(div_clk),
      .rst_n  (rst_n),
      .enable (loop_closed),
      .lock   (lock)
  );

  assign cp_hold = !loop_closed || ref_lost;

endmodule
