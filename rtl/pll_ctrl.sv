// Loop control: regulator, band search, loop closure, relock, disable and the output mux handshake.
// A sequencer in the reference domain ramps the regulator, runs the band search and closes the loop, and
// moves the output mux to the loop clock on lock. Relock and disable first drop sel and wait for the mux's
// ack (or a timeout), and the mux is reset only once the regulator has been off long enough for the ring to stop.
// The divider domain starts the modulator and releases the pump through its own reset synchronisers.
module pll_ctrl #(
    parameter logic [2:0] P_RESET    = 3'd2,  // divider code while the modulator is held
    parameter bit         WARM_START = 1'b0   // leave reset in fast relock, regulator up and loop closing
) (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        rst_n,

    // bus domain, synchronised here
    input  logic        enable,
    input  logic        relock,
    input  logic        fast_relock,

    // bus domain, static while in use
    input  logic [3:0]  nint,
    input  logic [23:0] nfrac,
    input  logic [2:0]  band_cfg,
    input  logic        band_search_en,
    input  logic        dither_en,
    input  logic [23:0] start_acc1,
    input  logic [23:0] start_acc2,
    input  logic        start_carry1,
    input  logic        start_carry2,

    input  logic        mux_ack,    // high while the mux's loop side is enabled

    output logic [2:0]  p,          // divider code, modulus 8 + p
    output logic        cp_hold,
    output logic [2:0]  band,
    output logic [2:0]  ss,
    output logic [1:0]  preset,     // 00 none, 01 vlow, 10 vmid, 11 vhigh
    output logic        sel,        // clock mux: 0 reference, 1 loop
    output logic        mux_reset,
    output logic        lock,
    output logic        ref_lost,
    output logic        band_fail,
    output logic        search_done,
    output logic [2:0]  search_band
);

  localparam logic [1:0] NONE = 2'b00, VMID = 2'b10;

  // The mux hands over within a few loop-clock cycles, so an ack still high 16 reference cycles after sel
  // dropped means the loop clock has stopped. A low ack is trusted only from the fourth cycle, once the
  // synchroniser holds nothing from before sel dropped.
  localparam int ACK_SETTLE  = 4;
  localparam int ACK_TIMEOUT = 16;

  // The ring's 1 mA takes 0.5 V off the regulator's 120 pF in 60 ns, so 1.5 V is gone in about 180 ns at
  // full current. The current falls with vreg, so we wait 64 reference cycles (1.28 us) before the mux reset.
  localparam int DRAIN_CYCLES = 64;

  localparam logic [2:0] REQUEST_RESET = WARM_START ? 3'b101 : 3'b000;

  // reset synchronisers
  logic ref_rst_n, div_rst_n;

  reset_sync u_ref_reset (
      .clk       (ref_clk),
      .rst_n     (rst_n),
      .rst_sync_n(ref_rst_n)
  );

  reset_sync u_div_reset (
      .clk       (div_clk),
      .rst_n     (rst_n),
      .rst_sync_n(div_rst_n)
  );

  // requests and mux ack, reference domain
  // The three request bits change together on one bus write, so we act only on two equal samples in a row.
  logic [2:0] request_meta, request_sync, request_prev;
  logic       ack_meta, ack_sync;
  logic       request_stable, want_run, want_relock, want_fast, want_off;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      request_meta <= REQUEST_RESET;
      request_sync <= REQUEST_RESET;
      request_prev <= REQUEST_RESET;
      ack_meta     <= 1'b0;
      ack_sync     <= 1'b0;
    end else begin
      request_meta <= {fast_relock, relock, enable};
      request_sync <= request_meta;
      request_prev <= request_sync;
      ack_meta     <= mux_ack;
      ack_sync     <= ack_meta;
    end
  end

  assign request_stable = request_sync == request_prev;
  assign want_off       = request_stable && !request_sync[0];
  assign want_relock    = request_stable && request_sync[0] && request_sync[1];
  assign want_run       = request_stable && request_sync[0] && !request_sync[1];
  assign want_fast      = want_run && request_sync[2];

  // mux handoff
  logic [4:0] handoff_timer;
  logic       mux_released;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)                              handoff_timer <= '0;
    else if (sel)                                handoff_timer <= '0;
    else if (handoff_timer != 5'(ACK_TIMEOUT))   handoff_timer <= handoff_timer + 1'b1;
  end

  assign mux_released = handoff_timer == 5'(ACK_TIMEOUT) || (handoff_timer >= 5'(ACK_SETTLE) && !ack_sync);

  // sequencer, reference domain
  typedef enum logic [2:0] {STOPPING, OFF, RAMP, SEARCH, CLOSED, RELOCKING} state_t;

  state_t     state;
  logic [6:0] drain_timer;
  logic       loop_closed, modulator_run, search_start, band_from_search;
  logic       ramp_done;
  logic [2:0] ramp_ss;
  logic [1:0] search_preset;

  soft_start u_soft_start (
      .ref_clk(ref_clk),
      .rst_n  (ref_rst_n),
      .start  (state == RAMP),
      .ss     (ramp_ss),
      .done   (ramp_done)
  );

  band_search u_band_search (
      .ref_clk  (ref_clk),
      .div_clk  (div_clk),
      .ref_rst_n(ref_rst_n),
      .div_rst_n(div_rst_n),
      .start    (search_start),
      .band     (search_band),
      .preset   (search_preset),
      .done     (search_done),
      .fail     (band_fail)
  );

  logic mux_request;

  // A reset in lock drops sel and ss at once and never sets mux_reset, which waits for the handoff and the
  // drain below. The ring runs on for tens of nanoseconds, and the mux finishes its handoff in that time.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      state            <= state_t'(WARM_START ? CLOSED : STOPPING);
      ss               <= WARM_START ? 3'd7 : 3'd0;
      preset           <= WARM_START ? NONE : VMID;
      sel              <= 1'b0;
      mux_request      <= 1'b0;
      drain_timer      <= '0;
      loop_closed      <= WARM_START;
      modulator_run    <= WARM_START;
      search_start     <= 1'b0;
      band_from_search <= 1'b0;
    end else begin
      case (state)
        // output back on the reference before the regulator goes off
        STOPPING: begin
          if (mux_released) begin
            state       <= OFF;
            ss          <= 3'd0;
            drain_timer <= '0;
          end
        end

        OFF: begin
          if (drain_timer != 7'(DRAIN_CYCLES)) drain_timer <= drain_timer + 1'b1;
          else                                 mux_request <= 1'b1;
          // every start from off passes through a mux reset
          if (want_run && mux_request) begin
            state         <= RAMP;
            mux_request   <= 1'b0;
            modulator_run <= 1'b1;
          end
        end

        RAMP: begin
          ss <= ramp_ss;
          if (want_off) begin
            state         <= STOPPING;
            modulator_run <= 1'b0;
          end else if (ramp_done) begin
            ss <= 3'd7;
            if (band_search_en) begin
              state            <= SEARCH;
              search_start     <= 1'b1;
              band_from_search <= 1'b1;
            end else begin
              state            <= CLOSED;
              loop_closed      <= 1'b1;
              preset           <= NONE;
              band_from_search <= 1'b0;
            end
          end
        end

        SEARCH, CLOSED: begin
          if (state == SEARCH) preset <= search_preset;
          if (lock) sel <= 1'b1;
          if (want_off || want_relock) begin
            state         <= state_t'(want_off ? STOPPING : RELOCKING);
            sel           <= 1'b0;
            loop_closed   <= 1'b0;
            modulator_run <= 1'b0;
            search_start  <= 1'b0;
            preset        <= VMID;
          end else if (state == SEARCH && search_done) begin
            state       <= CLOSED;
            loop_closed <= 1'b1;
            preset      <= NONE;
          end
        end

        // loop open at vmid with the regulator up, until the output is back on the reference
        RELOCKING: begin
          if (want_off) begin
            state <= STOPPING;
          end else if (want_run && mux_released) begin
            modulator_run <= 1'b1;
            if (band_search_en && !want_fast) begin
              state            <= SEARCH;
              search_start     <= 1'b1;
              band_from_search <= 1'b1;
            end else begin
              state            <= CLOSED;
              loop_closed      <= 1'b1;
              preset           <= NONE;
              band_from_search <= 1'b0;
            end
          end
        end

        default: state <= STOPPING;
      endcase
    end
  end

  // The mux clears its reference side asynchronously, so mux_reset moves on the reference's falling edge, while
  // the output is low; a change on the rising edge cut the last high phase to the flop's delay.
  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) mux_reset <= 1'b0;
    else            mux_reset <= mux_request;
  end

  assign band = band_from_search ? search_band : band_cfg;

  // loop start, divider domain
  // The modulator and the pump are released through synchronisers on div_clk. Counting divider rising edges
  // from the release (rst_n rising in warm start), edges 1 and 2 clock the synchronisers with p at P_RESET,
  // cp_hold falls on the falling edge after edge 2, and the modulator loads its start state on edge 3,
  // setting p for the cycle after it. The pump therefore first acts on the comparison that edge 3 closes,
  // and releasing it mid-cycle keeps it clear of the phase detector's pulses.
  logic run_request_n, close_request_n;
  logic div_run_n, close_meta, close_sync;
  logic modulator_started, loop_hold;
  logic [3:0]  nint_loop;
  logic [23:0] nfrac_loop;
  logic        dither_loop;

  assign run_request_n   = rst_n && modulator_run;
  assign close_request_n = rst_n && loop_closed;

  reset_sync u_run_reset (
      .clk       (div_clk),
      .rst_n     (run_request_n),
      .rst_sync_n(div_run_n)
  );

  always_ff @(posedge div_clk or negedge div_run_n) begin
    if (!div_run_n) modulator_started <= 1'b0;
    else            modulator_started <= 1'b1;
  end

  // The bus registers are written only while the modulator is held (disabled or in relock), and stay
  // stable through the synchronisers ahead of this copy, so the crossing is a false path.
  always_ff @(posedge div_clk or negedge div_run_n) begin
    if (!div_run_n) begin
      nint_loop   <= 4'd10;
      nfrac_loop  <= '0;
      dither_loop <= 1'b0;
    end else if (!modulator_started) begin
      nint_loop   <= nint;
      nfrac_loop  <= nfrac;
      dither_loop <= dither_en;
    end
  end

  mash11 #(.P_RESET(P_RESET)) u_mash11 (
      .clk         (div_clk),
      .rst_n       (div_run_n),
      .nint        (modulator_started ? nint_loop : nint),
      .frac        (modulator_started ? nfrac_loop : nfrac),
      .dither_en   (modulator_started ? dither_loop : dither_en),
      .load        (!modulator_started),
      .start_acc1  (start_acc1),
      .start_acc2  (start_acc2),
      .start_carry1(start_carry1),
      .start_carry2(start_carry2),
      /* verilator lint_off PINCONNECTEMPTY */
      .y           (),
      /* verilator lint_on PINCONNECTEMPTY */
      .p           (p)
  );

  // pump release
  always_ff @(posedge div_clk or negedge close_request_n) begin
    if (!close_request_n) begin
      close_meta <= 1'b0;
      close_sync <= 1'b0;
    end else begin
      close_meta <= 1'b1;
      close_sync <= close_meta;
    end
  end

  // The set is released straight from the request while the input still holds the flop set, so that
  // release needs no timing. Opening the loop sets it at once, with or without a divider clock.
  always_ff @(negedge div_clk or negedge close_request_n) begin
    if (!close_request_n) loop_hold <= 1'b1;
    else                  loop_hold <= !close_sync;
  end

  // supervision
  ref_monitor u_ref_monitor (
      .ref_clk  (ref_clk),
      .div_clk  (div_clk),
      .ref_rst_n(ref_rst_n),
      .div_rst_n(div_rst_n),
      .ref_lost (ref_lost)
  );

  lock_detect u_lock_detect (
      .ref_clk  (ref_clk),
      .div_clk  (div_clk),
      .ref_rst_n(ref_rst_n),
      .div_rst_n(div_rst_n),
      .enable   (loop_closed),
      .lock     (lock)
  );

  assign cp_hold = loop_hold || ref_lost;

endmodule
