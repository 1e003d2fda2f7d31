# Fractional-N audio clock PLL on SKY130

SIGNOFF ?= signoff
CONFIG := signoff/pll.toml
CORNER ?= tt_27c_1v80
APT_PACKAGES := gnuplot-nox

.PHONY: all setup tools meas cosim tables check-units loop test signoff pending plots clean

all: tools meas cosim

# Machine set-up; idempotent
setup:
	@command -v gnuplot >/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $(APT_PACKAGES); }
	@for tool in ngspice verilator iverilog $(SIGNOFF) g++; do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "PDK_ROOT must hold sky130A" >&2; exit 1; }

tools:
	$(MAKE) -C tools all

meas:
	$(MAKE) -C meas all

cosim:
	$(MAKE) -C cosim all

# gm/ID and delay tables, regenerated from ngspice sweeps (slow)
tables: tools
	$(MAKE) -C tools tables

# Unit tests of the project's own code
check-units: meas cosim
	$(MAKE) -C meas test
	$(MAKE) -C tests/rtl

# Main job: typical-corner closed loop at 491.52 MHz
loop: setup all
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)
	benches/plot_lock.sh build/signoff/pll.sim.loop/spec/loop/$(CORNER) doc/plots/lock_transient.png

# Whole sign-off; only SIGNOFF PASS is signed off
signoff: all
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*$$' signoff/pending

test: setup all check-units pending signoff

clean:
	rm -rf build
	$(MAKE) -C tools clean
	$(MAKE) -C meas clean
