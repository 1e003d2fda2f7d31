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

MODEL := params blocks spectrum loop
TEST_OBJECTS := $(addprefix $(BUILD)/,$(addsuffix .o,tests params blocks spectrum))

.PHONY: all test clean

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

test: $(BUILD)/model_tests $(BUILD)/pllmodel
	$(BUILD)/model_tests --root $(ROOT) --pllmodel $(BUILD)/pllmodel

clean:
	rm -rf $(BUILD)

-include $(wildcard $(BUILD)/*.d)
