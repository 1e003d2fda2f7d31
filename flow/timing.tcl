# Timing of the routed block at one corner, with that corner's Liberty alone

foreach name {TIMING_CORNER TIMING_LIB TIMING_ODB TIMING_SPEF TIMING_SDC TIMING_DIR} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
}
set corner $::env(TIMING_CORNER)
set out $::env(TIMING_DIR)

proc figure {name value} {
    if {![string is double -strict $value] || abs($value) >= 1e20} { error "$name has no finite value: $value" }
    puts [format "%s = %.4f" $name $value]
}

# The flow's own extraction, which has one set of rules for the kit, serves every corner
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)

# The SDC counts the port budgets from the built tree, once the parasitics are in
set ::clock_tree_built 1
set ::sta_recovery_removal_checks_enabled 1
read_sdc $::env(TIMING_SDC)

figure loop_period_ns [get_property [get_clocks div_clk] period]
figure ref_period_ns [get_property [get_clocks ref_clk] period]
figure bus_period_ns [get_property [get_clocks pclk] period]

# Setup with recovery and the crossings' bounds, hold with removal
figure setup_slack_ns [worst_slack -max]
figure hold_slack_ns [worst_slack -min]

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} \
    > $out/$corner.max.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} \
    > $out/$corner.min.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/$corner.electrical.rpt
check_setup -verbose > $out/$corner.check_setup.rpt

# Logic power at the constrained periods. Data inputs toggle once in ten clock cycles and the reset is
# held, and every register and gate takes the activity that propagates from them and the clocks.
if {$corner eq "typical"} {
    set_power_activity -input -activity 0.1
    set_power_activity -input_ports [get_ports por_n] -activity 0.0
    report_power > $out/$corner.power.rpt
    figure power_mw [expr {[lindex [sta::design_power [sta::cmd_scene]] 3] * 1e3}]

    # In lock the divider output runs at the reference rate
    create_clock -name div_clk -period 20.0 [get_ports div_clk]
    report_power > $out/$corner.power_locked.rpt
    figure power_locked_mw [expr {[lindex [sta::design_power [sta::cmd_scene]] 3] * 1e3}]
}
