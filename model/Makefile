# Event-driven model
ROOT := $(abspath ..)
RTL_DIR ?= $(ROOT)/rtl
BUILD := $(ROOT)/build/model
BIN := $(ROOT)/build/bin
TESTS := $(ROOT)/tests/model

CXX ?= g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra
VERILATOR_ROOT := $(shell verilator --getenv VERILATOR_ROOT)
VERILATOR_FLAGS := --cc --build -O3 -Wno-fatal -Wno-lint --top-module zq_top -CFLAGS "-O2 -std=c++17"
RTL := $(wildcard $(RTL_DIR)/*.sv)
INCLUDES := -I$(ROOT)/meas -I$(BUILD)/cold -I$(BUILD)/preset -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd

# COLD_START exists only in a logic that has the sequencer
COLD := $(shell grep -q COLD_START $(RTL_DIR)/zq_top.sv 2>/dev/null && echo -GCOLD_START=1)

# Rebuild the Verilated logic whenever the RTL's contents change, wherever it comes from
RTL_HASH := $(shell cat $(RTL) | md5sum | cut -c1-12)
STAMP := $(BUILD)/rtl-$(RTL_HASH).stamp

LIBRARY := params plant loop analysis rows scenario
SOURCES := $(addsuffix .cpp,$(LIBRARY))
HEADERS := $(wildcard *.hpp)
VERILATED := $(BUILD)/cold/Vzq_cold__ALL.a $(BUILD)/preset/Vzq_preset__ALL.a $(BUILD)/cold/libverilated.a

.PHONY: all check clean

all: $(BIN)/zq_model

$(BUILD) $(BIN):
	mkdir -p $@

$(STAMP): | $(BUILD)
	rm -f $(BUILD)/rtl-*.stamp
	touch $@

# Verilate both start modes from the same RTL
# The cold build writes both archives in one recipe, so they are a grouped target. As two plain targets,
# make -j ran the recipe twice at once and linked a half-written libverilated.a.
$(BUILD)/cold/Vzq_cold__ALL.a $(BUILD)/cold/libverilated.a &: $(STAMP)
	rm -rf $(BUILD)/cold
	verilator $(VERILATOR_FLAGS) --prefix Vzq_cold $(COLD) -Mdir $(BUILD)/cold $(RTL) > $(BUILD)/verilate_cold.log 2>&1 \
	  || (cat $(BUILD)/verilate_cold.log; exit 1)

$(BUILD)/preset/Vzq_preset__ALL.a: $(STAMP)
	rm -rf $(BUILD)/preset
	verilator $(VERILATOR_FLAGS) --prefix Vzq_preset -Mdir $(BUILD)/preset $(RTL) > $(BUILD)/verilate_preset.log 2>&1 \
	  || (cat $(BUILD)/verilate_preset.log; exit 1)

$(BUILD)/%.o: %.cpp $(HEADERS) $(VERILATED) | $(BUILD)
	$(CXX) $(CXXFLAGS) $(INCLUDES) -c $< -o $@

$(BUILD)/libzqmodel.a: $(addprefix $(BUILD)/,$(addsuffix .o,$(LIBRARY) logic))
	$(AR) rcs $@ $^

$(BIN)/zq_model: $(BUILD)/main.o $(BUILD)/libzqmodel.a $(VERILATED) | $(BIN)
	$(CXX) $(CXXFLAGS) $^ $(ROOT)/build/meas/libzqmeas.a -lfftw3 -pthread -o $@

$(BUILD)/zq_model_tests: $(wildcard $(TESTS)/*.cpp) $(BUILD)/libzqmodel.a $(VERILATED) $(HEADERS)
	$(CXX) $(CXXFLAGS) -I. -I$(ROOT)/tests/meas $(INCLUDES) $(wildcard $(TESTS)/*.cpp) $(BUILD)/libzqmodel.a \
	  $(VERILATED) $(ROOT)/build/meas/libzqmeas.a -lfftw3 -pthread -o $@

check: $(BUILD)/zq_model_tests
	$(BUILD)/zq_model_tests

clean:
	rm -rf $(BUILD) $(BIN)/zq_model
