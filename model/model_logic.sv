// Logic top of the loop model: pll_ctrl with its configuration as ports, cold or in warm start.
// A warm start leaves reset in fast relock with p at P_RESET, a parameter, so there is one warm instance per
// P_RESET and the model picks one by warm_start and p_reset. The clocks of the others are held low.
module model_logic (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic        mux_ack,

    // configuration
    input  logic        warm_start,
    input  logic [2:0]  p_reset,
    input  logic [3:0]  nint,
    input  logic [23:0] nfrac,
    input  logic [2:0]  band_cfg,
    input  logic        band_search_en,
    input  logic        dither_en,
    input  logic [23:0] start_acc1,
    input  logic [23:0] start_acc2,
    input  logic        start_carry1,
    input  logic        start_carry2,

    output logic [2:0]  p,
    output logic        cp_hold,
    output logic [2:0]  band,
    output logic [2:0]  ss,
    output logic [1:0]  preset,
    output logic        sel,
    output logic        lock,
    output logic        ref_lost,
    output logic        band_fail
);

  // instance 8 is the cold one
  localparam int COUNT = 9;

  logic [COUNT-1:0]      chosen;
  logic [COUNT-1:0][2:0] p_all, band_all, ss_all;
  logic [COUNT-1:0][1:0] preset_all;
  logic [COUNT-1:0]      cp_hold_all, sel_all, lock_all, ref_lost_all, band_fail_all;

  for (genvar i = 0; i < COUNT; i++) begin : g_ctrl
    localparam bit WARM = i < 8;

    assign chosen[i] = WARM ? warm_start && p_reset == 3'(i) : !warm_start;

    /* verilator lint_off UNUSEDSIGNAL */
    logic       mux_reset, search_done;
    logic [2:0] search_band;
    /* verilator lint_on UNUSEDSIGNAL */

    pll_ctrl #(
        .P_RESET   (WARM ? 3'(i) : 3'd2),
        .WARM_START(WARM)
    ) u_pll_ctrl (
        .ref_clk       (ref_clk && chosen[i]),
        .div_clk       (div_clk && chosen[i]),
        .rst_n         (rst_n),
        .enable        (1'b1),
        .relock        (1'b0),
        .fast_relock   (WARM),
        .nint          (nint),
        .nfrac         (nfrac),
        .band_cfg      (band_cfg),
        .band_search_en(band_search_en),
        .dither_en     (dither_en),
        .start_acc1    (start_acc1),
        .start_acc2    (start_acc2),
        .start_carry1  (start_carry1),
        .start_carry2  (start_carry2),
        .mux_ack       (mux_ack),
        .p             (p_all[i]),
        .cp_hold       (cp_hold_all[i]),
        .band          (band_all[i]),
        .ss            (ss_all[i]),
        .preset        (preset_all[i]),
        .sel           (sel_all[i]),
        .mux_reset     (mux_reset),
        .lock          (lock_all[i]),
        .ref_lost      (ref_lost_all[i]),
        .band_fail     (band_fail_all[i]),
        .search_done   (search_done),
        .search_band   (search_band)
    );
  end

  always_comb begin
    p         = '0;
    cp_hold   = 1'b1;
    band      = '0;
    ss        = '0;
    preset    = '0;
    sel       = 1'b0;
    lock      = 1'b0;
    ref_lost  = 1'b0;
    band_fail = 1'b0;
    for (int i = 0; i < COUNT; i++)
      if (chosen[i]) begin
        p         = p_all[i];
        cp_hold   = cp_hold_all[i];
        band      = band_all[i];
        ss        = ss_all[i];
        preset    = preset_all[i];
        sel       = sel_all[i];
        lock      = lock_all[i];
        ref_lost  = ref_lost_all[i];
        band_fail = band_fail_all[i];
      end
  end

endmodule
