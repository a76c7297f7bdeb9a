# safiq_model, the logic bench and their tests
CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra
VERILATOR ?= /usr/local/bin/verilator
BUILD := build
CASES := $(abspath ../tests/cases/model)

CORE := fit linear noise loop analysis
LOGIC := logic pll
TESTS := $(basename $(notdir $(wildcard tests/*.cpp)))

CORE_OBJECTS := $(CORE:%=$(BUILD)/%.o)
LOGIC_OBJECTS := $(LOGIC:%=$(BUILD)/%.o)
TEST_OBJECTS := $(TESTS:%=$(BUILD)/tests/%.o)

# Verilated logic, rebuilt whenever an RTL file changes
RTL_FILES = $(shell MAKEFLAGS= $(MAKE) -s --no-print-directory -C ../rtl files)
VERILATED := $(BUILD)/logic
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
VERILATED_LIBRARIES := $(VERILATED)/Vsafiq_ctrl__ALL.a $(VERILATED)/libverilated.a
VERILATED_INCLUDES := -isystem $(VERILATED) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd

.PHONY: all test clean

all: $(BUILD)/safiq_model $(BUILD)/safiq_logic_bench

test: $(BUILD)/test_model
	$(BUILD)/test_model

$(BUILD)/safiq_model: $(BUILD)/main.o $(LOGIC_OBJECTS) $(CORE_OBJECTS) $(VERILATED_LIBRARIES)
	$(CXX) $(CXXFLAGS) -o $@ $^ -pthread

$(BUILD)/safiq_logic_bench: $(BUILD)/bench.o $(LOGIC_OBJECTS) $(CORE_OBJECTS) $(VERILATED_LIBRARIES)
	$(CXX) $(CXXFLAGS) -o $@ $^ -pthread

$(BUILD)/test_model: $(TEST_OBJECTS) $(CORE_OBJECTS)
	$(CXX) $(CXXFLAGS) -o $@ $^

# --build runs the generated makefile with our flags, so no host tuning is left in
$(VERILATED_LIBRARIES) &: $(RTL_FILES) Makefile
	@test -n "$(RTL_FILES)" || { echo "model: 'make -C ../rtl files' listed no RTL" >&2; exit 1; }
	@mkdir -p $(VERILATED)
	$(VERILATOR) --cc --build -j 1 -O2 --top-module safiq_ctrl -Mdir $(VERILATED) \
	  -CFLAGS "-O2 -std=c++17" $(RTL_FILES)

# The generated headers count as system headers here, so -MMD would not track them
$(BUILD)/logic.o: logic.cpp $(VERILATED_LIBRARIES)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(VERILATED_INCLUDES) -MMD -MP -c -o $@ $<

$(BUILD)/%.o: %.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -MMD -MP -c -o $@ $<

$(BUILD)/tests/%.o: tests/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -I. -MMD -MP -DCASES_DIR='"$(CASES)"' -c -o $@ $<

clean:
	rm -rf $(BUILD)

-include $(wildcard $(BUILD)/*.d $(BUILD)/tests/*.d)
