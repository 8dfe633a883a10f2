# Measurement tools
ROOT := $(abspath ..)
BUILD := $(ROOT)/build/meas
BIN := $(ROOT)/build/bin
TESTS := $(ROOT)/tests/meas
CASES := $(ROOT)/tests/cases/meas

CXX ?= g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -isystem /usr/include/eigen3
LDLIBS := -lfftw3 -lm

LIBRARY := wave edges stats fit spectrum wander cli
TOOLS := zq_edges zq_sample zq_interval zq_freq zq_quad zq_fit zq_spectrum zq_settle zq_margin zq_wander
HEADERS := $(wildcard *.hpp)
TEST_SOURCES := $(wildcard $(TESTS)/*.cpp)
TEST_HEADERS := $(wildcard $(TESTS)/*.hpp)

.PHONY: all check clean
.SECONDARY:

all: $(addprefix $(BIN)/,$(TOOLS))

$(BUILD) $(BIN):
	mkdir -p $@

$(BUILD)/%.o: %.cpp $(HEADERS) | $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/libzqmeas.a: $(addprefix $(BUILD)/,$(addsuffix .o,$(LIBRARY)))
	$(AR) rcs $@ $^

$(BIN)/%: $(BUILD)/%.o $(BUILD)/libzqmeas.a | $(BIN)
	$(CXX) $(CXXFLAGS) $< $(BUILD)/libzqmeas.a $(LDLIBS) -o $@

$(BUILD)/zq_meas_tests: $(TEST_SOURCES) $(TEST_HEADERS) $(BUILD)/libzqmeas.a $(HEADERS)
	$(CXX) $(CXXFLAGS) -I. $(TEST_SOURCES) $(BUILD)/libzqmeas.a $(LDLIBS) -o $@

check: all $(BUILD)/zq_meas_tests
	$(BUILD)/zq_meas_tests $(BIN) $(CASES) $(BUILD)/scratch

clean:
	rm -rf $(BUILD) $(addprefix $(BIN)/,$(TOOLS))
