ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SOURCE := $(ROOT)/meas
OBJECTS := $(ROOT)/build/meas
BIN := $(ROOT)/build/bin

MAKEFLAGS += --no-print-directory

CXX ?= g++
CXXFLAGS := -O2 -std=c++17 -Wall -Wextra -pedantic -MMD -MP

LIBRARY := waveform commands
TESTS := $(patsubst $(SOURCE)/%.cpp,%,$(wildcard $(SOURCE)/test_*.cpp)) synthetic unit_test

.PHONY: all test clean

all: $(BIN)/pllmeas

$(BIN)/pllmeas: $(addprefix $(OBJECTS)/,$(addsuffix .o,pllmeas $(LIBRARY))) | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(OBJECTS)/meas_tests: $(addprefix $(OBJECTS)/,$(addsuffix .o,$(TESTS) $(LIBRARY)))
	$(CXX) $(CXXFLAGS) -o $@ $^

$(OBJECTS)/%.o: $(SOURCE)/%.cpp | $(OBJECTS)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(OBJECTS) $(BIN):
	mkdir -p $@

test: $(OBJECTS)/meas_tests $(BIN)/pllmeas
	$(OBJECTS)/meas_tests --pllmeas $(BIN)/pllmeas

clean:
	rm -rf $(OBJECTS) $(BIN)/pllmeas

-include $(wildcard $(OBJECTS)/*.d)
