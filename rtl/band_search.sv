// Band search with vctrl preset, counting divider edges against a window of 64 reference cycles.
// The reference domain holds a window level high for 64 cycles, and the divider domain takes it through two
// flops and counts its own edges while it is high, so a divider faster than the reference cannot fold the
// count. A three-step binary search at vmid brackets the target between a slow code and the next fast one,
// and we keep the one whose count is nearer to 64. An end code is counted again at vhigh (code 7) or vlow
// (code 0), and the search fails only if that count still misses.
module band_search (
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic       ref_rst_n,
    input  logic       div_rst_n,
    input  logic       start,    // level, low aborts and clears
    output logic [2:0] band,
    output logic [1:0] preset,   // 00 none, 01 vlow, 10 vmid, 11 vhigh
    output logic       done,
    output logic       fail
);

  localparam int WINDOW = 64;
  localparam int SETTLE = 16;     // preset settles within 0.2 us (10 cycles)
  localparam int TIMEOUT = 31;    // no count back: the divider is stopped
  localparam logic [1:0] VLOW = 2'b01, VMID = 2'b10, VHIGH = 2'b11;

  logic       window;   // reference domain, high for the count window

  // divider domain
  logic       window_meta, window_sync, window_prev;
  logic [7:0] div_count;
  logic       count_toggle;

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      window_meta  <= 1'b0;
      window_sync  <= 1'b0;
      window_prev  <= 1'b0;
      div_count    <= '0;
      count_toggle <= 1'b0;
    end else begin
      window_meta <= window;
      window_sync <= window_meta;
      window_prev <= window_sync;
      if (window_sync && !window_prev) div_count <= '0;
      else if (window_prev && div_count != 8'hFF) div_count <= div_count + 1'b1;
      if (!window_sync && window_prev) count_toggle <= ~count_toggle;
    end
  end

  // reference domain
  typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, WAITING, DECIDE, CHOOSE, FINISHED} state_t;
  typedef enum logic [1:0] {BINARY, ZERO_MID, END_HIGH, END_LOW} phase_t;

  state_t     state;
  phase_t     phase;
  logic [6:0] timer;
  logic       toggle_meta, toggle_sync, toggle_prev;
  logic [7:0] count;
  logic [2:0] decided, trial_bit;
  logic [7:0] slow_count, fast_count;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      toggle_meta <= 1'b0;
      toggle_sync <= 1'b0;
      toggle_prev <= 1'b0;
    end else begin
      toggle_meta <= count_toggle;
      toggle_sync <= toggle_meta;
      toggle_prev <= toggle_sync;
    end
  end

  logic slow;
  assign slow = count < 8'(WINDOW);

  // distances from the target, for the nearer of the bracketing pair
  logic [7:0] slow_miss, fast_miss;
  assign slow_miss = 8'(WINDOW) - slow_count;
  assign fast_miss = fast_count - 8'(WINDOW);

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      state      <= IDLE;
      phase      <= BINARY;
      window     <= 1'b0;
      timer      <= '0;
      count      <= '0;
      decided    <= '0;
      trial_bit  <= '0;
      slow_count <= '0;
      fast_count <= '0;
      band       <= 3'b100;
      preset     <= 2'b00;
      done       <= 1'b0;
      fail       <= 1'b0;
    end else if (!start) begin
      state  <= IDLE;
      window <= 1'b0;
      preset <= 2'b00;
      done   <= 1'b0;
      fail   <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          phase     <= BINARY;
          decided   <= '0;
          trial_bit <= 3'b100;
          band      <= 3'b100;
          preset    <= VMID;
          timer     <= '0;
          state     <= SETTLING;
        end

        SETTLING: begin
          if (timer == 7'(SETTLE - 1)) begin
            timer  <= '0;
            window <= 1'b1;
            state  <= COUNTING;
          end else begin
            timer <= timer + 1'b1;
          end
        end

        COUNTING: begin
          if (timer == 7'(WINDOW - 1)) begin
            timer  <= '0;
            window <= 1'b0;
            state  <= WAITING;
          end else begin
            timer <= timer + 1'b1;
          end
        end

        // div_count is static once the toggle is back, so a plain capture is safe here
        WAITING: begin
          if (toggle_sync != toggle_prev) begin
            count <= div_count;
            state <= DECIDE;
          end else if (timer == 7'(TIMEOUT)) begin
            count <= '0;
            state <= DECIDE;
          end else begin
            timer <= timer + 1'b1;
          end
        end

        DECIDE: begin
          timer <= '0;
          state <= SETTLING;
          case (phase)
            BINARY: begin
              if (slow) begin
                decided    <= band;
                slow_count <= count;
              end else begin
                fast_count <= count;
              end
              trial_bit <= trial_bit >> 1;
              if (trial_bit != 3'b001) band <= (slow ? band : decided) | (trial_bit >> 1);
              else                     state <= CHOOSE;
            end

            ZERO_MID: begin
              if (slow) begin
                state <= FINISHED;
                band  <= (8'(WINDOW) - count <= fast_miss) ? 3'd0 : 3'd1;
              end else begin
                phase  <= END_LOW;
                preset <= VLOW;
              end
            end

            END_HIGH: begin
              state <= FINISHED;
              fail  <= slow;
            end

            END_LOW: begin
              state <= FINISHED;
              fail  <= count > 8'(WINDOW);
            end

            default: state <= FINISHED;
          endcase
        end

        // code 7 still slow or code 0 still fast at vmid is counted again, otherwise the nearer one is kept
        CHOOSE: begin
          timer <= '0;
          if (decided == 3'd7) begin
            phase  <= END_HIGH;
            band   <= 3'd7;
            preset <= VHIGH;
            state  <= SETTLING;
          end else if (decided == 3'd0) begin
            phase <= ZERO_MID;
            band  <= 3'd0;
            state <= SETTLING;
          end else begin
            band  <= (slow_miss <= fast_miss) ? decided : decided + 1'b1;
            state <= FINISHED;
          end
        end

        FINISHED: begin
          preset <= 2'b00;
          done   <= 1'b1;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
