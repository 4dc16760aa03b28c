# ----------------------------------------------------------------------------
# model.mk  --  link model, its unit tests and the logic bench
# ----------------------------------------------------------------------------

# Needs tools/tools.mk (LANELIB) and rtl/rtl.mk (RTL_SOURCES) included first.

VERILATOR      ?= verilator
VERILATOR_ROOT_DIR := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)
VERILATED_DIR  := build/verilated
VERILATED_LIB  := $(VERILATED_DIR)/Vrx_logic__ALL.a
VERILATED_RT   := $(VERILATED_DIR)/libverilated.a
RTL_LIST       := $(VERILATED_DIR)/rtl_sources.txt

MODEL_SRC      := model/params.cpp model/pulse.cpp model/gaussian.cpp model/slicer.cpp model/symbols.cpp model/analog.cpp \
                  model/eye.cpp model/estimate.cpp model/link.cpp model/readout.cpp model/bathtub.cpp
MODEL_RTL_SRC  := model/rx_logic.cpp model/training.cpp
MODEL_OBJ      := $(patsubst model/%.cpp,build/obj/model/%.o,$(MODEL_SRC))
MODEL_RTL_OBJ  := $(patsubst model/%.cpp,build/obj/model/%.o,$(MODEL_RTL_SRC))
MODEL_HEADERS  := $(wildcard model/*.hpp) tools/lanelib.hpp
MODEL_LIB      := build/lib/libmodel.a
MODEL_LDLIBS   := -pthread -latomic
MODEL_PARAMS   ?= tests/cases/model/tt.params
MODEL_HIGH_GAIN ?= tests/cases/model/high_gain.params

.PHONY: model-lib test-model logic-bench model-rtl-list

model-lib: $(MODEL_LIB)

# ============================================================================
# Verilated rx_logic
# ============================================================================

# The list is rewritten only when it changes, so that a source added to or
# taken from RTL_SOURCES rebuilds the model and the bench.
model-rtl-list:
	$(if $(RTL_SOURCES),,$(error RTL_SOURCES is empty: include rtl/rtl.mk before model/model.mk))
	@mkdir -p $(VERILATED_DIR)
	@echo '$(RTL_SOURCES)' | cmp -s - $(RTL_LIST) || echo '$(RTL_SOURCES)' > $(RTL_LIST)

$(RTL_LIST): model-rtl-list

# Lint is the job of the RTL's own target, so warnings do not stop the model.
$(VERILATED_LIB): $(RTL_SOURCES) $(RTL_LIST)
	@mkdir -p $(VERILATED_DIR)
	$(VERILATOR) --cc --build -j 2 -O3 -Wno-fatal --Mdir $(VERILATED_DIR) --top-module rx_logic --prefix Vrx_logic \
	    -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" $(RTL_SOURCES)

$(VERILATED_RT): $(VERILATED_LIB)

# ============================================================================
# Library
# ============================================================================

$(MODEL_OBJ): build/obj/model/%.o: model/%.cpp $(MODEL_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(MODEL_RTL_OBJ): build/obj/model/%.o: model/%.cpp $(MODEL_HEADERS) $(VERILATED_LIB)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -isystem $(VERILATED_DIR) -isystem $(VERILATOR_ROOT_DIR)/include \
	    -isystem $(VERILATOR_ROOT_DIR)/include/vltstd \
	    -c $< -o $@

# One archive with the Verilated logic and its run-time inside
$(MODEL_LIB): $(MODEL_OBJ) $(MODEL_RTL_OBJ) $(VERILATED_LIB) $(VERILATED_RT)
	@mkdir -p $(@D)
	rm -f $@
	{ echo "create $@"; for object in $(MODEL_OBJ) $(MODEL_RTL_OBJ); do echo "addmod $$object"; done; \
	  echo "addlib $(VERILATED_LIB)"; echo "addlib $(VERILATED_RT)"; echo "save"; echo "end"; } | ar -M
	ranlib $@

# ============================================================================
# Unit tests and the logic bench
# ============================================================================

# The unit tests run the analog part against their own stand-in logic, so
# they build without the RTL.
build/bin/test_model: tests/test_model.cpp tests/check.hpp $(MODEL_OBJ) $(MODEL_HEADERS) $(LANELIB)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $< $(MODEL_OBJ) $(LANELIB) -o $@

build/bin/test_bathtub: tests/test_bathtub.cpp tests/check.hpp $(MODEL_OBJ) $(MODEL_HEADERS) $(LANELIB)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $< $(MODEL_OBJ) $(LANELIB) -o $@

build/bin/logic_bench: tb/logic_bench.cpp $(MODEL_HEADERS) $(MODEL_LIB) $(LANELIB) $(RTL_LIST)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -DRTL_SOURCE_LIST='"$(RTL_SOURCES)"' $< $(MODEL_LIB) $(LANELIB) $(MODEL_LDLIBS) -o $@

test-model: build/bin/test_model
	build/bin/test_model tests/cases/model

logic-bench: build/bin/logic_bench
	build/bin/logic_bench $(MODEL_PARAMS) $(MODEL_HIGH_GAIN)
