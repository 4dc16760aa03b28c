# ----------------------------------------------------------------------------
# Makefile  --  builds, tests and signs off the PAM4 receive lane
# ----------------------------------------------------------------------------

CXX      ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt

include tools/tools.mk

BINARIES := build/bin/lane_bench build/bin/pulse_fft build/bin/kickback build/bin/test_pulse_fft build/bin/test_kickback $(TEST_TOOLS)

.PHONY: all test check lane signoff pending lane-behavioural review plots clean \
        vga levels channel clocks slicer ctle kickback banks \
        balance-settle chain-ac short-isolation short-release node-shunt

all: $(BINARIES)

# ============================================================================
# Programs
# ============================================================================

build/bin/lane_bench: tools/lane_bench.cpp tools/lanelib.hpp $(LANELIB)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $< $(LANELIB) -o $@

build/bin/kickback: tools/kickback.cpp tools/lanelib.hpp $(LANELIB)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $< $(LANELIB) -o $@

build/bin/pulse_fft: tools/pulse_fft.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $< -o $@

build/bin/test_kickback: tests/test_kickback.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $< -o $@

build/bin/test_pulse_fft: tests/test_pulse_fft.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $< -o $@

# ============================================================================
# Tests and sign-off
# ============================================================================

test: all
	$(TEST_TOOLS) tests/cases/tools
	build/bin/test_pulse_fft build/bin/pulse_fft tests/cases/pulse_fft build/test/pulse_fft
	build/bin/test_kickback build/bin/kickback build/test/kickback

check: test signoff pending

signoff: all
	@for config in $(CONFIGS); do echo "== $(SIGNOFF) run $$config"; $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "== signoff/pending: figures not met and parts not built"
	@cat signoff/pending

# ============================================================================
# Benches at one corner (CORNER=tt|ss|ff)
# ============================================================================

lane: all
	$(SIGNOFF) sim signoff/lane.toml lane --corner $(CORNER)

vga levels channel clocks slicer ctle kickback banks: all
	$(SIGNOFF) sim signoff/lane.toml $@ --corner $(CORNER)

balance-settle chain-ac short-isolation short-release node-shunt: all
	$(SIGNOFF) sim signoff/lane.toml $(subst -,_,$@) --corner $(CORNER)

# Eye plots from the last lane run at CORNER, committed under doc/plots
plots:
	gnuplot -e "folder='build/signoff/lane.sim.lane/spec/lane/$(CORNER)'; run='lane, $(CORNER)'; stem='doc/plots/lane_$(CORNER)'" bench/eye.gp

# Design review runs: finding 4 at ss, 5 and 6 at ss and ff, 7 in the lane
# bench, 15 at every corner, 16 and 17 at ss
review: all
	$(SIGNOFF) sim signoff/lane.toml balance_settle --corner ss
	$(SIGNOFF) sim signoff/lane.toml chain_ac short_isolation --corner ss,ff
	$(SIGNOFF) sim signoff/lane.toml short_release --corner tt
	$(SIGNOFF) sim signoff/lane.toml ctle --corner tt,ss,ff
	$(SIGNOFF) sim signoff/lane.toml slicer node_shunt --corner ss

# The lane flow on the behavioural stand-ins of tests/behavioural at tt, with
# the blocks named in SWAP taken from circuits/ (the record of each swap)
SWAP ?=
RUN  ?= behavioural

lane-behavioural: build/bin/lane_bench
	@mkdir -p build/$(RUN)
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'osdi $(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi' > build/$(RUN)/.spiceinit
	printf '%s\n' '.include $(PDK_ROOT)/asap7/models/ngspice/7nm_TT.pm' '.temp 25' '.param vdd=0.7' \
	    '.param rfactor=1.0' '.param cfactor=1.0' '.param wire=1' > build/$(RUN)/header.spice
	tests/behavioural/swap.sh build/$(RUN)/netlist.spice $(SWAP)
	SPICE_USERINIT_DIR=$(CURDIR)/build/$(RUN) SIGNOFF_CORNER=tt SIGNOFF_VDD=0.7 \
	    SIGNOFF_HEADER=build/$(RUN)/header.spice SIGNOFF_NETLIST=build/$(RUN)/netlist.spice \
	    SIGNOFF_DIR=build/$(RUN) build/bin/lane_bench

clean:
	rm -rf build
