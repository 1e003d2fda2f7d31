# Constraints of pll_digital

source $::env(SIGNOFF_SDC_TCL)

# Clocks
# div_clk runs at the reference rate in lock, but band search can drive it faster. Band search and lock
# never run it faster than 8 ns at the slow corner. At the fast corner it can run faster, but the logic is
# over twice as fast there, so the one constraint covers both.
create_clock -name div_clk -period 8.0 [get_ports div_clk]
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
create_clock -name pclk -period 10.0 [get_ports pclk]

set loop_period [get_property [get_clocks div_clk] period]
set ref_period [get_property [get_clocks ref_clk] period]
set bus_period [get_property [get_clocks pclk] period]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# OpenSTA checks recovery and removal by default. We set it anyway, because every synchronised reset
# release below relies on those checks.
set ::sta_recovery_removal_checks_enabled 1

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# APB3 slave
# Budgets count from the mean clock arrival at our registers, against which the bus fabric is balanced.
# We assume the master and the interconnect take 30% of the cycle on either side, which leaves 4 ns for
# the decode and read mux between psel or paddr and prdata or pslverr.
set bus_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set bus_outputs [get_ports {prdata[*] pready pslverr}]
set bus_clock [at_mean_arrival pclk]
set_input_delay {*}$bus_clock -max [expr {0.3 * $bus_period}] $bus_inputs
set_input_delay {*}$bus_clock -min 0.5 $bus_inputs
set_output_delay {*}$bus_clock -max [expr {0.3 * $bus_period}] $bus_outputs
set_output_delay {*}$bus_clock -min 0.0 $bus_outputs

# Analog block's pins
# These count from the mean clock arrival as well. The modulator must set p within 2 ns of its edge. The
# divider registers p on its own next output edge, so it has a whole period there. cp_hold must settle
# 2 ns ahead of a divider rising edge, clear of the phase detector's pulses, which the modulator spreads
# by about 2 ns either way. The reference-domain controls are static levels, except mux_reset, which moves
# on the falling edge and must settle within the first half of the low phase.
set loop_clock [at_mean_arrival div_clk]
set ref_clock [at_mean_arrival ref_clk]
set_output_delay {*}$loop_clock -max [expr {$loop_period - 2.0}] [get_ports {p[*]}]
set_output_delay {*}$loop_clock -min 0.0 [get_ports {p[*]}]
set_output_delay {*}$loop_clock -max 2.0 [get_ports cp_hold]
set_output_delay {*}$loop_clock -min 0.0 [get_ports cp_hold]
set analog_controls [get_ports {band[*] ss[*] preset[*] sel mux_reset}]
set_output_delay {*}$ref_clock -max [expr {$ref_period / 4}] $analog_controls
set_output_delay {*}$ref_clock -min 0.0 $analog_controls

# Power-on reset
# por_n asserts every reset at once and is released through reset_sync in each domain, whose outputs are
# timed for recovery and removal there. Only the asynchronous assertion from the port is cut.
set_false_path -from [get_ports por_n]

# Crossings
# Each two-flop synchroniser, Gray count and qualified bus gets the shorter of its two periods as a bound
# on the data path alone, and no hold check.
proc bound_crossing {from to targets} {
    set limit [expr {min([get_property $from period], [get_property $to period])}]
    set_max_delay $limit -ignore_clock_latency -from $from -to $targets
    set_false_path -hold -from $from -to $targets
}

# Bus requests into the reference domain. enable, relock and fast_relock change together on one write,
# and the sequencer acts only on two equal samples.
bound_crossing [get_clocks pclk] [get_clocks ref_clk] [get_cells {u_ctrl.request_meta[*}]

# Loop status into the bus: lock, band_fail and search_done from the reference domain, and ref_lost from
# the divider domain
bound_crossing [get_clocks ref_clk] [get_clocks pclk] [get_cells {u_regs.status_meta[*}]
bound_crossing [get_clocks div_clk] [get_clocks pclk] [get_cells {u_regs.status_meta[*}]

# Searched band into the BAND register. It is static from the cycle before done rises, and the register
# loads it only after done has come through two bus flops.
set searched_band [get_cells {u_ctrl.u_band_search.band[*}]
set_max_delay $bus_period -ignore_clock_latency -from $searched_band -to [get_clocks pclk]
set_false_path -hold -from $searched_band -to [get_clocks pclk]

# Band search: the count window into the divider domain and the end-of-count toggle back
bound_crossing [get_clocks ref_clk] [get_clocks div_clk] [get_cells u_ctrl.u_band_search.window_meta*]
bound_crossing [get_clocks div_clk] [get_clocks ref_clk] [get_cells u_ctrl.u_band_search.toggle_meta*]

# The divider count is static once its toggle has come through two reference flops, and is captured on
# the edge after
bound_crossing [get_clocks div_clk] [get_clocks ref_clk] [get_cells {u_ctrl.u_band_search.count[*}]

# Lock detector's Gray count. Synthesis shares the top Gray bit with the same bit of the binary count, so
# the bound is set on the synchroniser's inputs rather than on the Gray register.
bound_crossing [get_clocks div_clk] [get_clocks ref_clk] [get_cells {u_ctrl.u_lock_detect.gray_meta[*}]

# Loop start and pump release. modulator_run and loop_closed assert the resets of the divider-domain
# synchronisers at once and are released through them, and loop_hold is set with its input already high,
# so only the assertion crosses.
set release_pins [get_pins {u_ctrl.u_run_reset.*/RESET_B u_ctrl.close_meta*/RESET_B u_ctrl.close_sync*/RESET_B
                            u_ctrl.loop_hold*/SET_B}]
bound_crossing [get_clocks ref_clk] [get_clocks div_clk] $release_pins

# Reference monitor: a timed sample, not a synchroniser. The reference steps its Gray count on the falling
# edge, 10 ns after the rising edges that lock aligns, and the divider edge that samples it wanders 2 ns
# either way. The new count must therefore be in 8 ns after the falling edge, clock trees included, and the
# old one is held for 8 ns after the last divider edge that may read it.
set monitor_count [get_cells u_ctrl.u_ref_monitor.gray*]
set monitor_sample [get_cells {u_ctrl.u_ref_monitor.sample[*}]
set_max_delay [expr {$ref_period / 2 - 2.0}] -from $monitor_count -to $monitor_sample
set_min_delay [expr {2.0 - $ref_period / 2}] -from $monitor_count -to $monitor_sample

# Shadow registers. NINT, NFRAC and the dither bit are written only while the modulator is held, and the
# divider domain loads them once, at its synchronised release, so the cut is true.
set_false_path -from [get_cells {u_regs.nint[* u_regs.nfrac* u_regs.dither_en*}] -to [get_clocks div_clk]

# Static configuration. band_search_en is written only while disabled, long before the sequencer reads
# it. The configured band reaches the band pins, a level with no clock at the oscillator. It changes on a
# BAND write, which is refused while the loop runs, or when a search result is loaded, while the pins
# already show that result.
set_false_path -from [get_cells u_regs.band_search_en*] -to [get_clocks ref_clk]
set_false_path -from [get_clocks pclk] -to [get_ports {band[*]}]

# Mux ack, from the mux's loop-clock side into a two-flop synchroniser
set_max_delay 2.0 -from [get_ports mux_ack] -to [get_cells u_ctrl.ack_meta*]
set_false_path -hold -from [get_ports mux_ack]
