ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SOURCE := $(ROOT)/model
BUILD := $(ROOT)/build/model
RTL := $(ROOT)/rtl

MAKEFLAGS += --no-print-directory

CXX ?= g++
VERILATOR ?= verilator
CXXFLAGS := -O2 -std=c++17 -Wall -Wextra -pedantic -MMD -MP

# The wrapped logic top; logic.cpp is the only source that sees its class.
LOGIC_TOP := model_logic
LOGIC_SOURCES := $(SOURCE)/$(LOGIC_TOP).sv $(wildcard $(RTL)/*.sv)
VERILATED := $(BUILD)/verilated
VERILATOR_INCLUDE := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)/include

MODEL := params blocks spectrum pfd loop
TEST_OBJECTS := $(addprefix $(BUILD)/,$(addsuffix .o,tests params blocks spectrum))

# logic bench: pll_digital closed around the model's blocks, in its own folder
LOGIC_BUILD := $(ROOT)/build/logic
DIGITAL_TOP := pll_digital
DIGITAL_VERILATED := $(LOGIC_BUILD)/verilated
DIGITAL_SOURCES := $(wildcard $(RTL)/*.sv)
BENCH_OBJECTS := $(addprefix $(LOGIC_BUILD)/,$(addsuffix .o,logic_bench digital_loop digital params blocks pfd))

.PHONY: all test clean logic

all: $(BUILD)/pllmodel

$(VERILATED)/libV$(LOGIC_TOP).a: $(LOGIC_SOURCES) Makefile | $(BUILD)
	rm -rf $(VERILATED)
	$(VERILATOR) --cc --build -Wall -O2 -CFLAGS "-O2 -std=c++17" --Mdir $(VERILATED) -y $(RTL) \
		--top-module $(LOGIC_TOP) $(SOURCE)/$(LOGIC_TOP).sv > $(BUILD)/verilator.log 2>&1 \
		|| { tail -30 $(BUILD)/verilator.log; exit 1; }

$(BUILD)/logic.o: $(SOURCE)/logic.cpp $(VERILATED)/libV$(LOGIC_TOP).a
	$(CXX) $(CXXFLAGS) -isystem $(VERILATED) -isystem $(VERILATOR_INCLUDE) -isystem $(VERILATOR_INCLUDE)/vltstd -c -o $@ $<

$(BUILD)/pllmodel: $(addprefix $(BUILD)/,$(addsuffix .o,pllmodel logic $(MODEL))) $(VERILATED)/libV$(LOGIC_TOP).a
	$(CXX) $(CXXFLAGS) -o $@ $(filter %.o,$^) $(VERILATED)/libV$(LOGIC_TOP).a $(VERILATED)/libverilated.a -pthread

$(BUILD)/model_tests: $(TEST_OBJECTS)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BUILD)/%.o: $(SOURCE)/%.cpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(BUILD):
	mkdir -p $@

logic: $(LOGIC_BUILD)/logic_bench

$(DIGITAL_VERILATED)/libV$(DIGITAL_TOP).a: $(DIGITAL_SOURCES) Makefile | $(LOGIC_BUILD)
	rm -rf $(DIGITAL_VERILATED)
	$(VERILATOR) --cc --build -Wall -O2 -CFLAGS "-O2 -std=c++17" --Mdir $(DIGITAL_VERILATED) -y $(RTL) \
		--top-module $(DIGITAL_TOP) $(RTL)/$(DIGITAL_TOP).sv > $(LOGIC_BUILD)/verilator.log 2>&1 \
		|| { tail -30 $(LOGIC_BUILD)/verilator.log; exit 1; }

$(LOGIC_BUILD)/digital.o: $(SOURCE)/digital.cpp $(DIGITAL_VERILATED)/libV$(DIGITAL_TOP).a
	$(CXX) $(CXXFLAGS) -isystem $(DIGITAL_VERILATED) -isystem $(VERILATOR_INCLUDE) -isystem $(VERILATOR_INCLUDE)/vltstd -c -o $@ $<

$(LOGIC_BUILD)/logic_bench: $(BENCH_OBJECTS) $(DIGITAL_VERILATED)/libV$(DIGITAL_TOP).a
	$(CXX) $(CXXFLAGS) -o $@ $(BENCH_OBJECTS) $(DIGITAL_VERILATED)/libV$(DIGITAL_TOP).a $(DIGITAL_VERILATED)/libverilated.a -pthread

$(LOGIC_BUILD)/%.o: $(SOURCE)/%.cpp | $(LOGIC_BUILD)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(LOGIC_BUILD):
	mkdir -p $@

test: $(BUILD)/model_tests $(BUILD)/pllmodel
	$(BUILD)/model_tests --root $(ROOT) --pllmodel $(BUILD)/pllmodel

clean:
	rm -rf $(BUILD) $(LOGIC_BUILD)

-include $(wildcard $(BUILD)/*.d) $(wildcard $(LOGIC_BUILD)/*.d)
