// APB3 registers of the PLL: CTRL, NINT, NFRAC, BAND and STATUS.
// The ratio is written a field at a time while disabled or in relock, and checked (9.0 to 12.0) only when
// enable or a fast relock is requested, so a refused request leaves the mode as it was and sets a flag.
// Relock opens the loop with the regulator kept up. A fast relock back to running also needs a band marked
// valid, which a BAND write or a successful band search sets and any ratio write clears. Leaving relock
// without the fast bit runs the band search first when it is enabled.
module pll_regs (
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:0]  paddr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0] pwdata,    // bits 31:24 are unused
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // from pll_ctrl, other clock domains
    input  logic        lock,
    input  logic        ref_lost,
    input  logic        band_fail,
    input  logic        search_done,
    input  logic [2:0]  search_band,   // static once search_done is high

    // to pll_ctrl, static while running
    output logic        enable,
    output logic        relock,        // loop open, regulator up, ratio writable
    output logic        fast_relock,   // running entered from relock
    output logic        band_search_en,
    output logic        dither_en,
    output logic [3:0]  nint,
    output logic [23:0] nfrac,
    output logic [2:0]  band
);

  localparam logic [4:0] CTRL = 5'h00, NINT = 5'h04, NFRAC = 5'h08, BAND = 5'h0C, STATUS = 5'h10;

  typedef enum logic [1:0] {DISABLED = 2'd0, RUNNING = 2'd1, RELOCKING = 2'd2} mode_t;

  mode_t mode;
  logic  band_valid;
  logic  ratio_error, write_error, relock_error;

  // status synchronisers
  logic [3:0] status_meta, status_sync;
  logic       done_seen;
  logic [2:0] loop_status;   // band_fail, ref_lost, lock
  logic       search_finished, search_failed;

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      status_meta <= '0;
      status_sync <= '0;
      done_seen   <= 1'b0;
    end else begin
      status_meta <= {search_done, band_fail, ref_lost, lock};
      status_sync <= status_meta;
      done_seen   <= status_sync[3];
    end
  end

  assign loop_status     = status_sync[2:0];
  assign search_failed   = status_sync[2];
  assign search_finished = status_sync[3] && !done_seen;

  logic ratio_ok;
  assign ratio_ok = (nint >= 4'd9 && nint <= 4'd11) || (nint == 4'd12 && nfrac == '0);

  // bus access
  logic write, read, known_address, config_open;

  assign write         = psel && penable && pwrite;
  assign read          = psel && penable && !pwrite;
  assign known_address = paddr == CTRL || paddr == NINT || paddr == NFRAC || paddr == BAND || paddr == STATUS;
  assign config_open   = mode != RUNNING;
  assign pready        = 1'b1;

  // CTRL write decoded against the mode: disable, enable, relock, fast relock
  logic want_enable, want_relock, want_fast;
  logic refuse_ratio, refuse_band, refuse_config, refuse_ctrl;

  assign want_enable = pwdata[0];
  assign want_relock = pwdata[1];
  assign want_fast   = pwdata[2];

  always_comb begin
    refuse_ratio  = 1'b0;
    refuse_band   = 1'b0;
    refuse_config = 1'b0;
    refuse_ctrl   = 1'b0;
    if (write) begin
      case (paddr)
        CTRL: begin
          if (mode == DISABLED && want_enable) begin
            refuse_ratio = !ratio_ok;
            refuse_ctrl  = want_relock || want_fast;
          end else if (mode == RUNNING && want_enable) begin
            refuse_ctrl = want_fast;
          end else if (mode == RELOCKING && want_enable && want_fast) begin
            refuse_ratio = !ratio_ok;
            refuse_band  = ratio_ok && !band_valid;
          end else if (mode == RELOCKING && want_enable && !want_relock) begin
            refuse_ratio = !ratio_ok;
          end
        end
        NINT, NFRAC, BAND: refuse_config = !config_open;
        default: ;
      endcase
    end
  end

  assign pslverr = (psel && penable && !known_address)
                || refuse_ratio || refuse_band || refuse_config || refuse_ctrl;

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      mode           <= DISABLED;
      fast_relock    <= 1'b0;
      band_search_en <= 1'b1;
      dither_en      <= 1'b0;
      nint           <= 4'd10;
      nfrac          <= '0;
      band           <= 3'd4;
      band_valid     <= 1'b0;
      ratio_error    <= 1'b0;
      write_error    <= 1'b0;
      relock_error   <= 1'b0;
    end else begin
      // a successful search leaves a band valid for the ratio it ran at
      if (search_finished && !search_failed && mode == RUNNING) begin
        band       <= search_band;
        band_valid <= 1'b1;
      end

      if (refuse_ratio) ratio_error <= 1'b1;
      if (refuse_band) relock_error <= 1'b1;
      if (refuse_config || refuse_ctrl) write_error <= 1'b1;

      if (write && !pslverr) begin
        case (paddr)
          CTRL: begin
            if (mode == DISABLED) begin
              dither_en      <= pwdata[3];
              band_search_en <= pwdata[4];
            end
            if (!want_enable) begin
              mode        <= DISABLED;
              fast_relock <= 1'b0;
            end else if (mode == DISABLED) begin
              mode        <= RUNNING;
              fast_relock <= 1'b0;
            end else if (mode == RUNNING && want_relock) begin
              mode <= RELOCKING;
            end else if (mode == RELOCKING && want_fast) begin
              mode        <= RUNNING;
              fast_relock <= 1'b1;
            end else if (mode == RELOCKING && !want_relock) begin
              mode        <= RUNNING;
              fast_relock <= 1'b0;
            end
          end
          NINT: begin
            nint       <= pwdata[3:0];
            band_valid <= 1'b0;
          end
          NFRAC: begin
            nfrac      <= pwdata[23:0];
            band_valid <= 1'b0;
          end
          BAND: begin
            band       <= pwdata[2:0];
            band_valid <= 1'b1;
          end
          // error flags clear on writing one
          STATUS: begin
            if (pwdata[3]) ratio_error <= 1'b0;
            if (pwdata[4]) write_error <= 1'b0;
            if (pwdata[5]) relock_error <= 1'b0;
          end
          default: ;
        endcase
      end
    end
  end

  assign enable = mode != DISABLED;
  assign relock = mode == RELOCKING;

  always_comb begin
    prdata = '0;
    if (read) begin
      case (paddr)
        CTRL:   prdata = {27'd0, band_search_en, dither_en, fast_relock, relock, enable};
        NINT:   prdata = {28'd0, nint};
        NFRAC:  prdata = {8'd0, nfrac};
        BAND:   prdata = {23'd0, band_valid, 5'd0, band};
        STATUS: prdata = {22'd0, mode, 2'd0, relock_error, write_error, ratio_error, loop_status};
        default: ;
      endcase
    end
  end

endmodule
