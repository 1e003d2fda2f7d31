// Regulator soft-start: steps ss from 0 to 7, one step every 25 reference cycles (0.5 us at 50 MHz), then waits
// for the regulator to settle before it reports done.
module soft_start (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       start,   // level, held while the ramp runs
    output logic [2:0] ss,
    output logic       done
);

  localparam int STEP_CYCLES = 25;
  // The ring-loaded regulator takes up to 4 us (slow corner) to settle within 1% after its last step, and band
  // search must count the ring at its final speed, so done waits 5 us after ss reaches 7.
  localparam int SETTLE_CYCLES = 250;

  logic [7:0] count;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      ss    <= '0;
      done  <= 1'b0;
    end else if (!start) begin
      count <= '0;
      ss    <= '0;
      done  <= 1'b0;
    end else if (!done) begin
      if (ss != 3'd7) begin
        if (count == 8'(STEP_CYCLES - 1)) begin
          count <= '0;
          ss    <= ss + 1'b1;
        end else begin
          count <= count + 1'b1;
        end
      end else if (count == 8'(SETTLE_CYCLES - 1)) begin
        done <= 1'b1;
      end else begin
        count <= count + 1'b1;
      end
    end
  end

endmodule
