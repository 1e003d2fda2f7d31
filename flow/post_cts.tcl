# Post-CTS hook of the stock flow: port budgets against the built tree, then timing repair

set ::clock_tree_built 1
source $::env(PLL_SDC_FILE)

repair_timing_helper
detailed_placement
check_placement -verbose
