# Shared libraries of loop_cosim and of the settling run's settle_cosim for d_cosim, one per fast-relock
# configuration.
# Override a configuration from the command line, e.g. make -C cosim BAND_9p8304=5 START_9p8304='-GSTART_ACC1=123'.
# Any other configuration name works when its NINT_, NFRAC_ and BAND_ are given there (the loop bench names one
# after its ratio, 12p0 for 12.0).

ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
RTL   := $(ROOT)/rtl
BUILD := $(ROOT)/build/cosim

SOURCES := $(addprefix $(RTL)/,loop_cosim.sv pll_ctrl.sv soft_start.sv band_search.sv mash11.sv ref_monitor.sv \
                          lock_detect.sv reset_sync.sv)

CONFIGS := 9p8304 9p03168

# N = NI + NFRAC / 2^24
NINT_9p8304    ?= 9
NFRAC_9p8304   ?= 13931800
BAND_9p8304    ?= 4
DITHER_9p8304  ?= 0
START_9p8304   ?=
NINT_9p03168   ?= 9
NFRAC_9p03168  ?= 531502
BAND_9p03168   ?= 4
DITHER_9p03168 ?= 0
START_9p03168  ?=

SETTLE := $(ROOT)/benches/settle_cosim.sv

need = $(if $($(1)_$(2)),$($(1)_$(2)),$(error configuration $(2) has no $(1)_$(2)))
params = -GNINT=$(call need,NINT,$(1)) -GNFRAC=$(call need,NFRAC,$(1)) -GBAND=$(call need,BAND,$(1)) \
         -GDITHER=$(or $(DITHER_$(1)),0) $(START_$(1))

.PHONY: all clean
all: $(foreach c,$(CONFIGS),$(BUILD)/loop_cosim_$(c).so $(BUILD)/settle_cosim_$(c).so) $(BUILD)/mux_cosim.so

# vlnggen names its output after a .v argument only, so a .sv top comes out as ".so" and is renamed.
$(BUILD)/loop_cosim_%.so: $(SOURCES) Makefile
	rm -rf $(BUILD)/$* && mkdir -p $(BUILD)/$*
	cd $(BUILD)/$* && ngspice vlnggen -- -Wall --x-initial-edge -y $(RTL) $(call params,$*) $(RTL)/loop_cosim.sv > vlnggen.log 2>&1 \
		|| { tail -30 vlnggen.log; exit 1; }
	test -f $(BUILD)/$*/.so || { tail -30 $(BUILD)/$*/vlnggen.log; exit 1; }
	mv $(BUILD)/$*/.so $@

$(BUILD)/settle_cosim_%.so: $(SOURCES) $(SETTLE) Makefile
	rm -rf $(BUILD)/settle_$* && mkdir -p $(BUILD)/settle_$*
	cd $(BUILD)/settle_$* && ngspice vlnggen -- -Wall --x-initial-edge -y $(RTL) $(call params,$*) $(SETTLE) > vlnggen.log 2>&1 \
		|| { tail -30 vlnggen.log; exit 1; }
	test -f $(BUILD)/settle_$*/.so || { tail -30 $(BUILD)/settle_$*/vlnggen.log; exit 1; }
	mv $(BUILD)/settle_$*/.so $@

# The mux bench's top: the logic with the product's reset state and its own clocking
$(BUILD)/mux_cosim.so: $(SOURCES) $(ROOT)/benches/mux_cosim.sv Makefile
	rm -rf $(BUILD)/mux && mkdir -p $(BUILD)/mux
	cd $(BUILD)/mux && ngspice vlnggen -- -Wall --x-initial-edge -y $(RTL) $(ROOT)/benches/mux_cosim.sv > vlnggen.log 2>&1 \
		|| { tail -30 vlnggen.log; exit 1; }
	test -f $(BUILD)/mux/.so || { tail -30 $(BUILD)/mux/vlnggen.log; exit 1; }
	mv $(BUILD)/mux/.so $@

clean:
	rm -rf $(BUILD)
