# ----------------------------------------------------------------------------
# tools.mk  --  build rules of the lane measurement library
# ----------------------------------------------------------------------------

CXX      ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall

LANELIB_SRC := tools/prbs.cpp tools/pwl.cpp tools/waveform.cpp tools/eye.cpp tools/compare.cpp tools/energy.cpp tools/cursor.cpp tools/characterise.cpp tools/spice_bench.cpp tools/cputime.cpp tools/eye_scan.cpp
LANELIB_OBJ := $(patsubst tools/%.cpp,build/obj/%.o,$(LANELIB_SRC))
LANELIB     := build/lib/liblane.a
TEST_TOOLS  := build/bin/test_tools

.PHONY: lanelib test-tools

lanelib: $(LANELIB)

$(LANELIB_OBJ): build/obj/%.o: tools/%.cpp tools/lanelib.hpp tools/spice_bench.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(LANELIB): $(LANELIB_OBJ)
	@mkdir -p $(@D)
	rm -f $@
	ar rcs $@ $^

$(TEST_TOOLS): tests/test_tools.cpp tests/check.hpp tools/lanelib.hpp $(LANELIB)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $< $(LANELIB) -o $@

test-tools: $(TEST_TOOLS)
	$(TEST_TOOLS) tests/cases/tools
