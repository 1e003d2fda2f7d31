ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
TOOLS := $(ROOT)/tools
BUILD := $(ROOT)/build/tools

CXX = g++
CXXFLAGS = -O2 -std=c++17 -Wall -Wextra

CORNERS := tt_27c_1v80 ss_125c_1v71 ff_m40c_1v89
PROGRAMS := $(BUILD)/gmid $(BUILD)/invdelay

.PHONY: all tables clean

all: $(PROGRAMS)

$(BUILD)/%: $(TOOLS)/%.cpp $(TOOLS)/ngspice.hpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -o $@ $<

$(BUILD):
	mkdir -p $@

# one ngspice at a time, typical corner first
tables: all
	@for corner in $(CORNERS); do \
	  $(BUILD)/gmid --corner $$corner --out $(TOOLS)/tables || exit 1; \
	  $(BUILD)/invdelay --corner $$corner --out $(TOOLS)/tables || exit 1; \
	done

clean:
	rm -rf $(BUILD)
