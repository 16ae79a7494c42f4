# =============================================================================
# logic.mk
# Synthesis, simulation and netlist checks of sar_cal
# =============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

LOGIC_KIT       := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_BUILD     := build/logic
LOGIC_RTL       := rtl/sar_cal.sv
LOGIC_BENCH     := tests/logic/tb_sar_cal.sv
LOGIC_GATES     := $(LOGIC_BUILD)/sar_cal_gates.v
LOGIC_CELLS_V   := $(LOGIC_BUILD)/sg13g2_stdcell_icarus.v
LOGIC_PIN_CHECK := tclsh tests/test_netlist_pins.tcl

.PHONY: logic-sim logic-sim-gates test-netlist-pins logic-gates-spice

# Run a compiled bench, keep its log and require its own clean summary
define logic_run
	@vvp -n $(1).vvp > $(1).log; status=$$?; cat $(1).log; \
	test $$status -eq 0 && grep -q '^tb_sar_cal: [0-9]* passed, 0 failed$$' $(1).log
endef

# -----------------------------------------------------------------------------
# Synthesis
# -----------------------------------------------------------------------------

build/sar_cal.spice $(LOGIC_GATES) &: $(LOGIC_RTL) scripts/synth.tcl scripts/spice_netlist.tcl
	@mkdir -p $(LOGIC_BUILD)
	yosys -q -l $(LOGIC_BUILD)/synth.log -c scripts/synth.tcl

# -----------------------------------------------------------------------------
# Icarus
# -----------------------------------------------------------------------------

logic-sim: $(LOGIC_RTL) $(LOGIC_BENCH)
	@mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -o $(LOGIC_BUILD)/tb_rtl.vvp $(LOGIC_RTL) $(LOGIC_BENCH)
	$(call logic_run,$(LOGIC_BUILD)/tb_rtl)

# Icarus rejects the kit's ifnone edge-sensitive paths, so a build copy drops
# them. They hold zero delays only, and the timing checks stay in.
$(LOGIC_CELLS_V): $(LOGIC_KIT)/verilog/sg13g2_stdcell.v
	@mkdir -p $(LOGIC_BUILD)
	awk '/^[ \t]*ifnone[ \t]*$$/ { getline; next } { print }' $< > $@

logic-sim-gates: $(LOGIC_GATES) $(LOGIC_CELLS_V) $(LOGIC_BENCH)
	iverilog -g2012 -o $(LOGIC_BUILD)/tb_gates.vvp $(LOGIC_KIT)/verilog/sg13g2_udp.v \
	    $(LOGIC_CELLS_V) $(LOGIC_GATES) $(LOGIC_BENCH)
	$(call logic_run,$(LOGIC_BUILD)/tb_gates)

# -----------------------------------------------------------------------------
# Netlist pin order
# -----------------------------------------------------------------------------

# The checker must accept the good case and reject every broken one before
# its verdict on the netlist counts.
test-netlist-pins: build/sar_cal.spice
	@passed=0; failed=0; \
	if $(LOGIC_PIN_CHECK) tests/cases/logic_pins_good.spice > /dev/null; then \
	    passed=$$((passed + 1)); echo "PASS good case accepted"; \
	else failed=$$((failed + 1)); echo "FAIL good case rejected"; fi; \
	for name in swapped missing unparsed; do \
	    if $(LOGIC_PIN_CHECK) tests/cases/logic_pins_$$name.spice > /dev/null; then \
	        failed=$$((failed + 1)); echo "FAIL $$name case accepted"; \
	    else passed=$$((passed + 1)); echo "PASS $$name case rejected"; fi; \
	done; \
	if $(LOGIC_PIN_CHECK) $(LOGIC_BUILD)/absent.spice > /dev/null; then \
	    failed=$$((failed + 1)); echo "FAIL missing netlist accepted"; \
	else passed=$$((passed + 1)); echo "PASS missing netlist rejected"; fi; \
	if $(LOGIC_PIN_CHECK) build/sar_cal.spice $(LOGIC_BUILD)/absent.spice > /dev/null; then \
	    failed=$$((failed + 1)); echo "FAIL missing kit netlist accepted"; \
	else passed=$$((passed + 1)); echo "PASS missing kit netlist rejected"; fi; \
	echo "checker cases: $$passed passed, $$failed failed"; \
	test $$failed -eq 0
	$(LOGIC_PIN_CHECK) build/sar_cal.spice

# -----------------------------------------------------------------------------
# Transistor-level run of the gate netlist
# -----------------------------------------------------------------------------

logic-gates-spice: build/sar_cal.spice
	@mkdir -p $(LOGIC_BUILD)/spice
	cd $(LOGIC_BUILD)/spice && ngspice -b $(CURDIR)/benches/dev/logic_gates.sp \
	    > logic_gates.log 2> logic_gates.err; status=$$?; \
	grep -E '^[a-z_]+ = ' logic_gates.log; \
	test $$status -eq 0 && ! grep -qiE 'error|failed|too small' logic_gates.log
