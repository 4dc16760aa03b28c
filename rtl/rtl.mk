# ----------------------------------------------------------------------------
# rtl.mk  --  lint, synthesis and tests of the lane logic
# ----------------------------------------------------------------------------

VERILATOR ?= verilator
IVERILOG  ?= iverilog
VVP       ?= vvp
YOSYS     ?= yosys

RTL_SOURCES := rtl/rx_pkg.sv rtl/rx_reset_sync.sv rtl/rx_frontend.sv rtl/rx_sequencer.sv \
               rtl/rx_trim.sv rtl/rx_agc.sv rtl/rx_levels.sv rtl/rx_eye_scan.sv \
               rtl/rx_prbs_generator.sv rtl/rx_prbs_checker.sv rtl/rx_registers.sv rtl/rx_logic.sv
RTL_TOP     := rx_logic
RTL_BUILD   := build/rtl
RTL_TESTS   := frontend_test prbs_test training_test

# Testbenches under Verilator as well, the link model's simulator
RTL_VERILATOR_FLAGS := --binary --timing --timescale 1ps/1ps -j 2

.PHONY: lint synth reset-test rtl-test

# ============================================================================
# Lint and synthesis
# ============================================================================

lint:
	$(VERILATOR) --lint-only -Wall --top-module $(RTL_TOP) $(RTL_SOURCES)

# A latch or a problem found by check fails the run, as does any error
synth:
	@mkdir -p $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/synth.log -p "read_slang $(RTL_SOURCES); \
	    synth -top $(RTL_TOP) -flatten; check -assert; select -assert-none t:\$$_DLATCH*; \
	    tee -q -o $(RTL_BUILD)/synth_stat.txt stat; write_verilog -noattr $(RTL_BUILD)/$(RTL_TOP)_synth.v"
	@grep -E '^ +[0-9]+ +cells$$' $(RTL_BUILD)/synth_stat.txt

# ============================================================================
# Tests
# ============================================================================

$(RTL_BUILD)/%_test.vvp: $(RTL_SOURCES) tb/%_test.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s $*_test -o $@ $(RTL_SOURCES) tb/$*_test.sv

$(RTL_BUILD)/verilator/%/Vtest: $(RTL_SOURCES) tb/%.sv
	@mkdir -p $(@D)
	$(VERILATOR) $(RTL_VERILATOR_FLAGS) --top-module $* --prefix Vtest -Mdir $(@D) \
	    $(RTL_SOURCES) tb/$*.sv > $(@D)/build.log 2>&1 || { cat $(@D)/build.log; exit 1; }

reset-test: $(RTL_BUILD)/reset_test.vvp
	@$(VVP) -n $< > $(RTL_BUILD)/reset_test.log || { cat $(RTL_BUILD)/reset_test.log; exit 1; }
	@cat $(RTL_BUILD)/reset_test.log
	@grep -Eq '^reset_unknown_outputs = [0-9]+$$' $(RTL_BUILD)/reset_test.log

rtl-test: $(RTL_TESTS:%=$(RTL_BUILD)/%.vvp) $(RTL_TESTS:%=$(RTL_BUILD)/verilator/%/Vtest)
	@failed=0; \
	for test in $(RTL_TESTS); do \
	    echo "== $$test, Icarus"; \
	    $(VVP) -n $(RTL_BUILD)/$$test.vvp || failed=1; \
	    echo "== $$test, Verilator"; \
	    $(RTL_BUILD)/verilator/$$test/Vtest +verilator+quiet || failed=1; \
	done; \
	exit $$failed
