`timescale 1ns / 1ps

module tb_band_search;

  localparam realtime TREF = 20.0;

  logic       ref_clk = 1'b0;
  logic       div_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic [2:0] band;
  logic [1:0] preset;
  logic       done;
  logic       fail;

  band_search dut (.*, .ref_rst_n(rst_n), .div_rst_n(rst_n));

  int passed = 0;
  int failed = 0;
  int seed = 3;

  task automatic check(input bit ok, input string name, input string detail);
    if (ok) begin
      passed++;
      $display("PASS band_search %s", name);
    end else begin
      failed++;
      $display("FAIL band_search %s: %s", name, detail);
    end
  endtask

  always #(TREF / 2) ref_clk = ~ref_clk;

  // Ring model, as divider rate over reference rate: band centres a factor step apart, gain 0.4 of the
  // frequency per volt, vctrl 0.35, 0.8 or 1.25 V from the preset (held when the preset is off).
  real centre0, step;
  real fixed_rate;   // when above zero, the divider runs at this rate whatever the band
  real vctrl;

  function automatic real rate(input logic [2:0] code, input real v);
    return centre0 * (step ** code) * (1.0 + 0.4 * (v - 0.8));
  endfunction

  always @(preset) begin
    case (preset)
      2'b01: vctrl = 0.35;
      2'b10: vctrl = 0.8;
      2'b11: vctrl = 1.25;
      default: ;
    endcase
  end

  initial begin
    vctrl = 0.8;
    #3.3;
    forever begin
      real r, period;
      r = fixed_rate > 0.0 ? fixed_rate : rate(band, vctrl);
      period = TREF / r;
      // a little jitter so that edges do not sit on a fixed grid against the reference
      period = period * (1.0 + real'($dist_uniform(seed, -1000, 1000)) * 1.0e-6);
      div_clk = 1'b1;
      #(period / 2) div_clk = 1'b0;
      #(period / 2);
    end
  end

  int search_cycles;

  task automatic search(output bit finished);
    start = 1'b0;
    @(posedge ref_clk);
    rst_n = 1'b0;
    #1 rst_n = 1'b1;
    start = 1'b1;
    finished = 1'b0;
    for (int k = 0; k < 2000 && !finished; k++) begin
      @(posedge ref_clk);
      if (done) finished = 1'b1;
      search_cycles = k + 1;
    end
  endtask

  // every count of a search against the ideal count at a fixed divider rate
  int worst_error_milli;

  always @(posedge ref_clk) begin
    if (dut.state == dut.DECIDE && fixed_rate > 0.0) begin
      int error_milli;
      error_milli = int'((real'(dut.count) - 64.0 * fixed_rate) * 1000.0);
      if (error_milli < 0) error_milli = -error_milli;
      if (error_milli > worst_error_milli) worst_error_milli = error_milli;
    end
  end

  initial begin
    bit finished;

    // count accuracy from 0.5 to 2.5 times the reference
    worst_error_milli = 0;
    centre0 = 1.0;
    step = 1.0;
    for (int n = 0; n <= 40; n++) begin
      fixed_rate = 0.5 + 0.05 * n;
      search(finished);
    end
    check(worst_error_milli <= 1000, "count accuracy",
          $sformatf("worst count error %0.3f", worst_error_milli / 1000.0));
    fixed_rate = 0.0;

    // bands overlapping by 8%, target swept from 2% below band 0 to 2% above band 7
    begin
      real low_end, high_end, target;
      int wrong_choice, wrong_flag, unfinished;
      wrong_choice = 0;
      wrong_flag = 0;
      unfinished = 0;
      // band top 1.18 fc over the next band's bottom 0.82 fc step = 1.08
      step = 1.18 / (0.82 * 1.08);
      low_end = 0.82;
      high_end = 1.18 * (step ** 7);
      for (int n = 0; n <= 120; n++) begin
        bit in_range;
        real best, lower, upper;
        target = low_end * 0.98 * ((high_end * 1.02 / (low_end * 0.98)) ** (n / 120.0));
        // the target is rate 1: scale the bands instead
        centre0 = 1.0 / target;
        search(finished);
        if (!finished) begin
          unfinished++;
          continue;
        end
        // one count of 64 either side of an end is a grey zone
        in_range = target >= low_end && target <= high_end;
        if ((fail && target >= low_end * (1.0 + 1.0 / 64) && target <= high_end * (1.0 - 1.0 / 64)) ||
            (!fail && (target <= low_end * (1.0 - 1.0 / 64) || target >= high_end * (1.0 + 1.0 / 64)))) begin
          wrong_flag++;
          $display("  target %.4f: fail %b, in range %b", target, fail, in_range);
        end
        // the chosen band must reach the target, and be the nearer at vmid within one count
        lower = rate(band, 0.35);
        upper = rate(band, 1.25);
        if (in_range && (lower > 1.0 + 1.0 / 64 || upper < 1.0 - 1.0 / 64)) begin
          wrong_choice++;
          $display("  target %.4f: band %0d spans %.3f to %.3f", target, band, lower, upper);
        end
        if (in_range && band > 0 && band < 7) begin
          real here, below, above;
          here = rate(band, 0.8) - 1.0;
          below = rate(band - 1, 0.8) - 1.0;
          above = rate(band + 1, 0.8) - 1.0;
          if ((here < 0.0 ? -here : here) > (below < 0.0 ? -below : below) + 2.0 / 64 ||
              (here < 0.0 ? -here : here) > (above < 0.0 ? -above : above) + 2.0 / 64) begin
            wrong_choice++;
            $display("  target %.4f: band %0d is not the nearest at vmid", target, band);
          end
        end
      end
      check(unfinished == 0, "search finishes", $sformatf("%0d searches did not finish", unfinished));
      $display("  last search took %0d reference cycles", search_cycles);
      check(wrong_choice == 0, "band choice", $sformatf("%0d wrong bands", wrong_choice));
      check(wrong_flag == 0, "failure flag", $sformatf("%0d wrong failure flags", wrong_flag));
    end

    // exactly 2% beyond each end band
    begin
      bit fail_low, fail_high;
      centre0 = 1.0 / (0.82 * 0.98);
      search(finished);
      fail_low = finished && fail && band == 3'd0;
      centre0 = 1.0 / (1.18 * (step ** 7) * 1.02);
      search(finished);
      fail_high = finished && fail && band == 3'd7;
      check(fail_low && fail_high, "2% beyond the end bands", $sformatf("low %b high %b", fail_low, fail_high));
    end

    // a target in a 5% gap between bands 3 and 4 takes the nearer at vmid
    begin
      real target, here, other;
      step = 1.18 / (0.82 * 0.95);
      target = 0.5 * (1.18 * (step ** 3) + 0.82 * (step ** 4));
      centre0 = 1.0 / target;
      search(finished);
      here = rate(band, 0.8) - 1.0;
      other = rate(band == 3'd3 ? 3'd4 : 3'd3, 0.8) - 1.0;
      check(finished && !fail && (band == 3'd3 || band == 3'd4) &&
            (here < 0.0 ? -here : here) <= (other < 0.0 ? -other : other) + 1.0 / 64,
            "target in a gap", $sformatf("band %0d fail %b", band, fail));
    end

    // a stopped divider reads as slow and ends on code 7 with the failure flag
    fixed_rate = 1.0e-3;
    search(finished);
    check(finished && fail && band == 3'd7, "stopped divider", $sformatf("done %b fail %b band %0d",
                                                                      finished, fail, band));

    $display("band_search: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
