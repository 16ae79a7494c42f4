#------------------------------------------------------------------------------
# Makefile  build, run and test tomtit-rail
#------------------------------------------------------------------------------
# make        synthesises the logic and runs the whole regulator at typical
# make test   own tests, then signoff on every configuration in signoff/

CONFIG  := signoff/tomtit_rail.toml
TYPICAL := tt_3v3_27C
SIGNOFF ?= signoff

.PHONY: all typical test test-own signoff clean

all: typical

include mk/logic.mk

#------------------------------------------------------------------------------
# Whole circuit at typical
#------------------------------------------------------------------------------
typical: build/sar_cal.spice
	$(SIGNOFF) sim $(CONFIG) system --corner $(TYPICAL)

#------------------------------------------------------------------------------
# Tests
#------------------------------------------------------------------------------
test: test-own signoff

test-own: build/sar_cal.spice
	tclsh tests/test_measure.tcl
	$(MAKE) --no-print-directory test-netlist-pins
	$(MAKE) --no-print-directory logic-sim

signoff: build/sar_cal.spice
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
