// Co-simulation top of pll_ctrl for d_cosim, with one input and one output vector.
module loop_cosim #(
    parameter int FAST_RELOCK  = 1,
    parameter int NINT         = 9,
    parameter int NFRAC        = 13931800,  // round(0.8304 * 2^24)
    parameter int BAND         = 4,
    parameter int SEARCH       = 0,         // normal start: band search, or BAND when 0
    parameter int DITHER       = 0,
    parameter int START_ACC1   = 0,
    parameter int START_ACC2   = 0,
    parameter int START_CARRY1 = 0,
    parameter int START_CARRY2 = 0,
    parameter int START_Y      = 0          // modulator output of the divider cycles before the start state loads
) (
    // d_cosim connects the first node of each list to the MSB, so the lists read left to right as below
    input  logic [3:0]  din,   // {mux_ack, rst_n, div_clk, ref_clk}
    output logic [15:0] dout   // {p[2:0], cp_hold, band[2:0], ss[2:0], preset[1:0], sel, mux_reset, lock, ref_lost}
);

  localparam logic [2:0] P_RESET = 3'(NINT + START_Y - 8);

  logic [2:0] p, band, ss;
  logic [1:0] preset;
  logic       cp_hold, sel, mux_reset, lock, ref_lost;

  pll_ctrl #(
      .P_RESET   (P_RESET),
      .WARM_START(FAST_RELOCK != 0)
  ) u_pll_ctrl (
      .ref_clk       (din[0]),
      .div_clk       (din[1]),
      .rst_n         (din[2]),
      .enable        (1'b1),
      .relock        (1'b0),
      .fast_relock   (FAST_RELOCK != 0),
      .nint          (4'(NINT)),
      .nfrac         (24'(NFRAC)),
      .band_cfg      (3'(BAND)),
      .band_search_en(SEARCH != 0),
      .dither_en     (DITHER != 0),
      .start_acc1    (24'(START_ACC1)),
      .start_acc2    (24'(START_ACC2)),
      .start_carry1  (START_CARRY1 != 0),
      .start_carry2  (START_CARRY2 != 0),
      .mux_ack       (din[3]),
      .p             (p),
      .cp_hold       (cp_hold),
      .band          (band),
      .ss            (ss),
      .preset        (preset),
      .sel           (sel),
      .mux_reset     (mux_reset),
      .lock          (lock),
      .ref_lost      (ref_lost),
      /* verilator lint_off PINCONNECTEMPTY */
      .band_fail     (),
      .search_done   (),
      .search_band   ()
      /* verilator lint_on PINCONNECTEMPTY */
  );

  assign dout = {p, cp_hold, band, ss, preset, sel, mux_reset, lock, ref_lost};

endmodule
