# Logic flow

The digital top `pll_digital` holds the APB3 registers (`pll_regs`) and the loop control (`pll_ctrl`). We take
it through the stock OpenROAD flow scripts for sky130hd, from the SystemVerilog under `rtl/` to a routed and
filled GDS, and judge the routed block ourselves. `flow/run.sh` runs the flow's own Makefile in `$FLOW_HOME`
with our design configuration (`flow/config.mk`) and constraints (`flow/pll_digital.sdc`), never a copy of
the flow, and writes everything into its run folder. It then times the routed block once for each corner,
each time in its own openroad session with that corner's Liberty alone (`flow/timing.tcl`), counts cells,
areas and antenna violations (`flow/layout.tcl`), and prints its figures as `name = number`.

Run by hand, `flow/run.sh` writes under `build/flow/`. As the bench `flow` of `signoff/pll.toml` it writes
under the folder that signoff gives it, and serves the rows flow_setup, flow_hold, flow_violations,
flow_loop_clock, flow_ref_clock and flow_bus_clock. The flow gets two cores. A failed step, a time-out of the
flow (25 minutes), a missing report or a figure that can't be read ends the script with a non-zero status.

## Clocks and ports

| Clock | Period | Source |
|---|---|---|
| `div_clk` | 8 ns | divider output, 20 ns in lock, faster during band search |
| `ref_clk` | 20 ns | 50 MHz reference from `refbuf` |
| `pclk` | 10 ns | register bus |

Band search and lock never run the divider faster than 8 ns at the slow corner, and the logic is over twice
as fast at the fast corner, so one 8 ns clock covers both. Every clock has 0.10 ns of setup and 0.05 ns of hold
uncertainty.

Port budgets count from the mean clock arrival at our registers (signoff's `at_mean_arrival` in the SDC).
That arrival exists only once the tree is built, so the flow's own repair after clock tree synthesis is
skipped, and the post-CTS hook `flow/post_cts.tcl` reads the SDC again and repairs then. Inputs are driven by
a `sky130_fd_sc_hd__buf_4`, and every output sees 10 fF.

| Ports | Clock | Max | Min | Why |
|---|---|---|---|---|
| `psel`, `penable`, `pwrite`, `paddr`, `pwdata` | `pclk` | 3 ns | 0.5 ns | the master and the interconnect take 30% of the cycle |
| `prdata`, `pready`, `pslverr` | `pclk` | 3 ns | 0 | the same on the way back, which leaves 4 ns for decode and read mux |
| `p` | `div_clk` | 6 ns | 0 | the modulator sets p within 2 ns of its edge |
| `cp_hold` | `div_clk` | 2 ns | 0 | settled 2 ns ahead of the next rising edge, clear of the phase detector's pulses |
| `band`, `ss`, `preset`, `sel`, `mux_reset` | `ref_clk` | 5 ns | 0 | static levels, and `mux_reset` settles early in the low phase it moves in |
| `mux_ack` | none | 2 ns to `ack_meta` | none | asynchronous, into a two-flop synchroniser |
| `por_n` | none | cut | cut | asynchronous assertion only |

Note that the divider registers p on its own next output edge, so at the divider p has a whole period, and
the 2 ns is the modulator's budget rather than the divider's need.

## Crossings

Every path between two domains in the RTL is listed below. We read them from the RTL and then checked the list
against the endpoints that OpenSTA finds between each pair of clocks on the synthesised netlist. A bound is
the shorter period of the two clocks, on the data path alone (`-ignore_clock_latency`), with no hold check.

| From | To | Signal | Scheme | Constraint |
|---|---|---|---|---|
| `pclk` | `ref_clk` | `enable`, `relock`, `fast_relock` into `request_meta` | two flops, acted on after two equal samples | bound 10 ns |
| `ref_clk` | `pclk` | `lock`, `band_fail`, `search_done` into `status_meta` | two flops | bound 10 ns |
| `div_clk` | `pclk` | `ref_lost` into `status_meta` | two flops | bound 8 ns |
| `ref_clk` | `pclk` | `search_band` into the BAND register | loaded after `search_done` has come through two flops | bound 10 ns |
| `ref_clk` | `div_clk` | band search `window` into `window_meta` | two flops | bound 8 ns |
| `div_clk` | `ref_clk` | `count_toggle` into `toggle_meta` | two flops, toggle | bound 8 ns |
| `div_clk` | `ref_clk` | `div_count` into `count` | captured after the toggle has come through two flops | bound 8 ns |
| `div_clk` | `ref_clk` | lock detector's Gray count into `gray_meta` | Gray count through two flops | bound 8 ns |
| `ref_clk` | `div_clk` | `modulator_run`, `loop_closed` into the resets of `u_run_reset`, `close_meta`, `close_sync` and the set of `loop_hold` | asserted at once, released through the divider-domain flops | bound 8 ns, no removal |
| `ref_clk` falling | `div_clk` | reference monitor's Gray count into `sample` | timed sample | max 8 ns and min -8 ns, clock trees included |
| `pclk` | `div_clk` | `nint`, `nfrac`, `dither_en` into the loop copies and the modulator | shadow registers, loaded once at the synchronised release | false path |
| `pclk` | `ref_clk` | `band_search_en` into the sequencer | written only while disabled | false path |
| `pclk` | `band` pins | configured band | a level with no clock at the oscillator, written only while the loop is open | false path |
| `por_n` | every domain | reset assertion | `reset_sync` in each domain | false path from the port |
| `mux_ack` | `ref_clk` | `ack_meta` | two flops | bound 2 ns from the port |

The reference monitor's sample is a timed path, not a synchroniser. The reference steps its count on the
falling edge, 10 ns after the rising edges that lock aligns, and the divider edge wanders by 2 ns either way
under the modulator, so the new count must be in 8 ns after the falling edge, clock trees included. Every
synchronised reset (`bus_rst_n`, `ref_rst_n`, `div_rst_n`, `div_run_n`) is timed for recovery and removal in
its own domain.

## Corners and derate

The product runs from 1.71 to 1.89 V and -40 to 125 C, and the kit has no Liberty at 1.71 V or at 125 C. The
slow corner is `ss_n40C_1v60`, at the nearest voltage below 1.71 V. At 1.6 V the cells are slower cold than
hot (406 of 414 cells, 10% on average against `ss_100C_1v60`), so 125 C would only be faster. The fast corner
is `ff_n40C_1v95`, above 1.89 V. At 1.95 V, -40 C and 100 C are within 1% on average, and -40 C has the faster
flip-flops and delay cells, which is the conservative side for hold. Power is taken at `tt_025C_1v80`.

The flow repairs at both corners (`CORNERS = slow fast`) with a hold margin of 0.10 ns and a setup margin of
0.05 ns. Every corner has a 5% derate on cells and nets, 0.95 early and 1.05 late. The routed block is timed
with the flow's own extraction, which has one set of rules for the kit, so the slow corner carries no RC
excess beyond the derate.

## Synthesis and floorplan

The platform's full-adder map turned the modulator's 24-bit adds into ripple chains, 21 ns at the slow corner
before placement, so `ADDER_MAP_FILE` is left empty and the stock script keeps its Kogge-Stone carry tree. ABC
maps at the typical corner and is given 4 ns, half the loop period, since the slow corner is about twice as
slow.

The core is square, sized for 40% utilisation of the synthesised area, with a 4 um margin and a placement
density of 0.6. It came out 203.8 um by 201.3 um (41,017 um2), and the 1,834 cells (fill and well taps left
out) take 19,035 um2 of it, 46%.

## Results

These figures are from the routed block of the `flow` bench in the whole `.ci/run` of commit b32f8b4, from a
clean clone with an empty HOME. An earlier `signoff sim` of the bench and a run of the flow by hand
(`flow/run.sh`) on the same RTL gave the same figures.

| Figure | Value |
|---|---|
| setup slack, worst of slow and fast, recovery included | 0.124 ns |
| hold slack, worst of slow and fast, removal included | 0.105 ns |
| setup slack at slow / fast | 0.124 / 1.380 ns |
| hold slack at slow / fast | 0.187 / 0.105 ns |
| the flow's last setup / hold slack | 0.124 / 0.098 ns |
| detailed-route DRC violations | 0 |
| antenna violations | 0 |
| periods read back from the SDC (`div_clk`, `ref_clk`, `pclk`) | 8, 20, 10 ns |
| cells | 1,834 |
| standard-cell area | 19,035 um2 |
| core area | 41,017 um2 |
| logic power at `tt_025C_1v80`, at the constrained periods | 3.11 mW |
| logic power at `tt_025C_1v80`, `div_clk` at 20 ns as in lock | 2.15 mW |

The worst setup path is `cp_hold`, launched by `loop_hold` on the divider's falling edge, at the slow corner.
The worst hold check is the removal of `div_rst_n` at the lock detector's counter, at the fast corner. Our
slacks agree with the flow's own within 7 ps.

Power assumes that data inputs toggle once in ten clock cycles with the reset held, and every register and
gate takes what propagates from them and the clocks. It is taken at the constrained periods, so `div_clk` runs
at 125 MHz, and again with `div_clk` at 20 ns, its rate in lock.

In the CI run the flow took 679 s of wall time and the whole bench 1023 s of CPU (`cpu_s`, read from /proc),
beside the other benches of sign-off. In an earlier run with only a few ngspice runs beside it the flow took
584 s, and global and detailed routing took 459 s of its 542 s of steps, most of it in pin access and the first
routing passes.

## LVS

The flow's `make lvs` fails as installed. We ran it once by hand on a routed run in `build/flow/`
(`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/flow/orfs lvs`), and its
first error line was (the two paths written from `$FLOW_HOME` and the project's root):

    ERROR: In $FLOW_HOME/platforms/sky130hd/lvs/sky130hd.lylvs: Can't find a value for a R, C or L device in build/flow/orfs/objects/sky130hd/pll_digital/base/6_final_concat.cdl, line 8766 in Netlist::read

That line is in the platform's netlist of `sky130_fd_sc_hd__conb_1`, whose two resistors have the value
`short`, which KLayout's netlist reader does not take. The routed block is therefore judged by the flow's
detailed-route DRC, its antenna check and the timing above, and not by LVS.
