# Fractional-N audio clock PLL on SKY130

SIGNOFF ?= signoff
CONFIG := signoff/pll.toml
CORNER ?= tt_27c_1v80
RATIO ?= 9.8304
APT_PACKAGES := gnuplot-nox
PYTHON ?= python3
GDSTK_VERSION := 1.0.2

.PHONY: all setup tools meas cosim model gds layout-plot ring-ratio tables check-units typical loop spur crossings flow test signoff pending clean

all: tools meas cosim model gds

# Machine set-up; idempotent
setup:
	@command -v gnuplot >/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $(APT_PACKAGES); }
	@for tool in ngspice verilator iverilog $(SIGNOFF) g++; do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "PDK_ROOT must hold sky130A" >&2; exit 1; }
	@$(PYTHON) -c 'import gdstk' 2>/dev/null || $(PYTHON) -m pip install -q gdstk==$(GDSTK_VERSION)

tools:
	$(MAKE) -C tools all

meas:
	$(MAKE) -C meas all

cosim:
	$(MAKE) -C cosim all

model:
	$(MAKE) -C model all logic

# The drawn ring; no GDS is committed
gds: build/gds/vco.gds

build/gds/vco.gds: layout/vco.py
	$(PYTHON) layout/vco.py

# Picture of the drawn ring for the datasheet
layout-plot: build/gds/vco.gds
	$${PYTHON_EXE:?klayout python} layout/plot.py build/gds/vco.gds doc/plots/layout.png

# Extracted ring against its schematic, osc bench at every corner both ways (about 6 minutes on six cores)
ring-ratio: setup all
	benches/ring_ratio.sh

# gm/ID and delay tables, regenerated from ngspice sweeps (slow)
tables: tools
	$(MAKE) -C tools tables

# Unit tests of the project's own code
check-units: meas cosim model
	$(MAKE) -C meas test
	$(MAKE) -C model test
	$(MAKE) -C tests/rtl

# The loop's ratio, checked before anything runs; plots at other ratios than 9.8304 get the ratio in their names
ifneq ($(filter typical loop,$(MAKECMDGOALS)),)
ratio_mhz := $(word 2,$(shell PLL_RATIO='$(RATIO)' benches/loop.sh ratio))
$(if $(ratio_mhz),,$(error RATIO must be a number from 9.0 to 12.0, not '$(RATIO)'))
endif
ratio_suffix := $(if $(filter 9.8304,$(RATIO)),,_$(subst .,p,$(RATIO)))

# Main job: the typical corner at RATIO, the split closed loop and the model side by side, with their plots
typical: setup all
	PLL_RATIO=$(RATIO) $(SIGNOFF) sim $(CONFIG) loop --corner tt_27c_1v80 > build/typical_loop.log 2>&1 & loop=$$!; \
	$(SIGNOFF) sim $(CONFIG) model --corner tt_27c_1v80 > build/typical_model.log 2>&1 & model=$$!; \
	wait $$loop; loop_status=$$?; wait $$model; model_status=$$?; \
	cat build/typical_loop.log build/typical_model.log; [ $$loop_status = 0 ] && [ $$model_status = 0 ]
	benches/plot_lock.sh build/signoff/pll.sim.loop/spec/loop/tt_27c_1v80/settle_phase.tsv \
		build/signoff/pll.sim.loop/spec/loop/tt_27c_1v80/vctrl.tsv doc/plots/lock_transient$(ratio_suffix).png \
		"Settling run, $(ratio_mhz) MHz (N = $(RATIO)), tt_27c_1v80 (ring fitted to the extracted ring)"
	benches/plot_noise.sh build/signoff/pll.sim.model/spec/model/tt_27c_1v80 doc/plots/phase_noise.png

# The whole transistor loop at one corner and RATIO (an hour or more of CPU), outside sign-off
loop: setup all
	PLL_RATIO=$(RATIO) $(SIGNOFF) sim benches/whole_loop.toml whole --corner $(CORNER)
	benches/plot_lock.sh build/signoff/pll-whole.sim.whole/spec/whole/$(CORNER)/whole_phase.tsv \
		build/signoff/pll-whole.sim.whole/spec/whole/$(CORNER)/whole_vctrl.tsv doc/plots/whole_loop_$(CORNER)$(ratio_suffix).png \
		"Whole transistor loop, $(ratio_mhz) MHz (N = $(RATIO)), $(CORNER) (extracted ring)"

# A 10.4 us settling run at 451.584 MHz against the model's output time error, at CORNER, outside CI (recorded in
# doc/spur.md)
spur: setup all
	benches/spur.sh $(CORNER)

# Each block's shortest bench at the specification's crossings, outside CI (about 50 minutes on three cores)
crossings: setup all
	benches/crossings.sh

# The PFD-and-pump charge curve held six cycles a point, run with the model bench at one corner; results in
# doc/charge_curve.md. The bench's own verdict is not this target's: rows held at tt are not measured at the other
# corners, so the target passes when the charge and memory parts have finished and prints their figures.
.PHONY: charge-curve
charge-curve: setup all
	-CHARGE_CURVE=whole $(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)
	grep -E '^(pfd|charge|memory|blocks_charge|blocks_memory)_' build/signoff/pll.sim.model/spec/model/$(CORNER)/blocks.log
	grep -q '^blocks_memory_cpu_s = ' build/signoff/pll.sim.model/spec/model/$(CORNER)/blocks.log

# The logic through the stock OpenROAD flow, into build/flow (about 10 minutes on two cores)
flow:
	flow/run.sh

# Whole sign-off; only SIGNOFF PASS is signed off
# One worker a core. With twice as many, every bench started at once and the decks of the busy machine ran about 1.6
# times their CPU alone, so on a slow machine the loop bench at tt passed its 45 minutes.
SIGNOFF_JOBS := $(shell nproc)
signoff: all
	$(SIGNOFF) run signoff/vco.toml
	$(SIGNOFF) run -j $(SIGNOFF_JOBS) $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*$$' signoff/pending

test: setup all check-units pending signoff

clean:
	rm -rf build
	$(MAKE) -C tools clean
	$(MAKE) -C meas clean
