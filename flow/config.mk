# ORFS design configuration of the PLL logic on sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pll_digital
export PLATFORM    = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/, \
    reset_sync.sv soft_start.sv band_search.sv lock_detect.sv ref_monitor.sv mash11.sv \
    pll_ctrl.sv pll_regs.sv pll_digital.sv)
export SDC_FILE = $(FLOW_DIR)/pll_digital.sdc

# The stock flow drops SDC_FILE before the post-CTS hook, which reads the SDC again under this name
export PLL_SDC_FILE = $(SDC_FILE)

# Synthesis
# The platform's full-adder map turns the modulator's 24-bit adds into ripple chains of 21 ns at the slow
# corner. Without it the stock script keeps its Kogge-Stone carry tree. ABC maps at the typical corner,
# so it is given half the loop period, since the slow corner is about twice as slow.
export ADDER_MAP_FILE :=
export ABC_CLOCK_PERIOD_IN_PS = 4000

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# Corners
# The product runs from 1.71 to 1.89 V and -40 to 125 C, and the kit has no Liberty at 1.71 V or 125 C.
# Slow: ss at 1.60 V, the nearest voltage below 1.71 V. At that voltage sky130_fd_sc_hd is slower cold than
# hot (406 of 414 cells, 10% on average against ss_100C_1v60), so -40 C bounds the range and 125 C would
# only be faster. Fast: ff at 1.95 V, above 1.89 V. At that voltage -40 C and 100 C are within 1% on
# average, and -40 C has the faster flip-flops and delay cells, which is the conservative side for hold.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Timing repair
# The tree's own repair is skipped: the port budgets count from the built tree, so the post-CTS hook reads
# the SDC again and repairs then.
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.10
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
