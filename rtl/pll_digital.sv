// Digital top of the PLL: the APB3 registers and the loop control, with the analog block's controls.
// One power-on reset serves the three clock domains, each through its own synchroniser, and the analog
// side returns the reference and divider clocks and the output mux's ack.
module pll_digital (
    input  logic        por_n,

    // APB3
    input  logic        pclk,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // from the analog block
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        mux_ack,

    // to the analog block
    output logic [2:0]  p,
    output logic        cp_hold,
    output logic [2:0]  band,
    output logic [2:0]  ss,
    output logic [1:0]  preset,
    output logic        sel,
    output logic        mux_reset
);

  logic bus_rst_n;

  reset_sync u_bus_reset (
      .clk       (pclk),
      .rst_n     (por_n),
      .rst_sync_n(bus_rst_n)
  );

  // register outputs, bus domain
  logic        enable, relock, fast_relock, band_search_en, dither_en;
  logic [3:0]  nint;
  logic [23:0] nfrac;
  logic [2:0]  band_cfg;

  // loop status, reference and divider domains
  logic        lock, ref_lost, band_fail, search_done;
  logic [2:0]  search_band;

  pll_regs u_regs (
      .pclk          (pclk),
      .presetn       (bus_rst_n),
      .psel          (psel),
      .penable       (penable),
      .pwrite        (pwrite),
      .paddr         (paddr),
      .pwdata        (pwdata),
      .prdata        (prdata),
      .pready        (pready),
      .pslverr       (pslverr),
      .lock          (lock),
      .ref_lost      (ref_lost),
      .band_fail     (band_fail),
      .search_done   (search_done),
      .search_band   (search_band),
      .enable        (enable),
      .relock        (relock),
      .fast_relock   (fast_relock),
      .band_search_en(band_search_en),
      .dither_en     (dither_en),
      .nint          (nint),
      .nfrac         (nfrac),
      .band          (band_cfg)
  );

  pll_ctrl u_ctrl (
      .ref_clk       (ref_clk),
      .div_clk       (div_clk),
      .rst_n         (por_n),
      .enable        (enable),
      .relock        (relock),
      .fast_relock   (fast_relock),
      .nint          (nint),
      .nfrac         (nfrac),
      .band_cfg      (band_cfg),
      .band_search_en(band_search_en),
      .dither_en     (dither_en),
      .start_acc1    ('0),
      .start_acc2    ('0),
      .start_carry1  (1'b0),
      .start_carry2  (1'b0),
      .mux_ack       (mux_ack),
      .p             (p),
      .cp_hold       (cp_hold),
      .band          (band),
      .ss            (ss),
      .preset        (preset),
      .sel           (sel),
      .mux_reset     (mux_reset),
      .lock          (lock),
      .ref_lost      (ref_lost),
      .band_fail     (band_fail),
      .search_done   (search_done),
      .search_band   (search_band)
  );

endmodule
