# safiq_meas and its tests
CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra
BUILD := build
CASES := $(abspath ../tests/cases/meas)

LIBRARY := raw edges lock linearity jitter
TESTS := $(basename $(notdir $(wildcard tests/*.cpp)))

LIBRARY_OBJECTS := $(LIBRARY:%=$(BUILD)/%.o)
TEST_OBJECTS := $(TESTS:%=$(BUILD)/tests/%.o)

.PHONY: all test clean

all: $(BUILD)/safiq_meas

test: $(BUILD)/test_meas $(BUILD)/safiq_meas
	$(BUILD)/test_meas

$(BUILD)/safiq_meas: $(BUILD)/main.o $(LIBRARY_OBJECTS)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BUILD)/test_meas: $(TEST_OBJECTS) $(LIBRARY_OBJECTS)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BUILD)/%.o: %.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -MMD -MP -c -o $@ $<

$(BUILD)/tests/%.o: tests/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -I. -MMD -MP -DMEAS_TOOL='"$(abspath $(BUILD)/safiq_meas)"' \
	  -DCASES_DIR='"$(CASES)"' -c -o $@ $<

clean:
	rm -rf $(BUILD)

-include $(wildcard $(BUILD)/*.d $(BUILD)/tests/*.d)
