// Regulator soft-start: steps ss from 0 to 7, one step every 25 reference cycles (0.5 us at 50 MHz).
module soft_start (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       start,   // level, held while the ramp runs
    output logic [2:0] ss,
    output logic       done
);

  localparam int STEP_CYCLES = 25;

  logic [4:0] count;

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
      if (count == 5'(STEP_CYCLES - 1)) begin
        count <= '0;
        if (ss == 3'd7) done <= 1'b1;
        else            ss <= ss + 1'b1;
      end else begin
        count <= count + 1'b1;
      end
    end
  end

endmodule
