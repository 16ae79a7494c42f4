#------------------------------------------------------------------------------
# Makefile  build, run and test tomtit-rail
#------------------------------------------------------------------------------
# make        synthesises the logic and runs the whole regulator at typical
# make test   own tests, then signoff on every configuration in signoff/
# make layout draws the blocks of mk/layout.mk under build/layout
# make merged the drawn blocks' extractions with parallel fingers merged

CONFIG  := signoff/tomtit_rail.toml
TYPICAL := tt_3v3_27C
SIGNOFF ?= signoff

RECORDS   := benches/records.toml
CROSSINGS := ss_2v7_105C,ff_3v6_m40C,ff_2v7_105C,tt_2v7_27C,ss_bcs_2v7_m40C,ff_wcs_3v6_105C

.PHONY: all typical test test-own signoff crossings merge-record clean \
        power-up power-up-vin power-up-vaon power-up-slow \
        cal-low-vin cal-2v7 cal-low

all: typical

include mk/logic.mk
include mk/layout.mk
include mk/layout_rules.mk

#------------------------------------------------------------------------------
# Whole circuit at typical
#------------------------------------------------------------------------------
typical: build/sar_cal.spice merged
	$(SIGNOFF) sim $(CONFIG) system --corner $(TYPICAL)

#------------------------------------------------------------------------------
# Tests
#------------------------------------------------------------------------------
test: test-own signoff

test-own: build/sar_cal.spice layout merged
	tclsh tests/test_measure.tcl
	tclsh tests/test_merge.tcl
	tclsh tests/test_gate_stress.tcl
	tclsh tests/test_cal.tcl
	tclsh tests/test_power_up.tcl
	tclsh tests/test_power_up_deck.tcl
	tclsh tests/test_cal_low_vin.tcl
	tclsh tests/test_margins.tcl
	$(MAKE) --no-print-directory test-netlist-pins
	$(MAKE) --no-print-directory logic-sim
	$(MAKE) --no-print-directory layout-rules-test
	$(MAKE) --no-print-directory layout-rules
	$(MAKE) --no-print-directory well-rings-test
	$(MAKE) --no-print-directory well-rings

signoff: build/sar_cal.spice layout merged $(WELL_FILES)
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

#------------------------------------------------------------------------------
# Records kept out of CI
#------------------------------------------------------------------------------
# Each block's shortest bench at the crossings of the specification's
# ranges
crossings: build/sar_cal.spice merged
	$(SIGNOFF) sim $(RECORDS) psr loop load_step overload bias_start bias_op trim_lsb cal \
	    --corner $(CROSSINGS) --samples 0 -j 8 --out build/signoff/crossings

# The whole circuit powered up in both supply orders at two corners, and
# once on a slow VIN ramp, five runs side by side
POWER_UP_CORNERS := tt_3v3_27C,ss_2v7_m40C

power-up: build/sar_cal.spice merged
	$(MAKE) --no-print-directory -j 3 power-up-vin power-up-vaon power-up-slow

power-up-vin: build/sar_cal.spice merged
	$(SIGNOFF) sim $(RECORDS) power_up --corner $(POWER_UP_CORNERS) -j 2 \
	    --out build/signoff/power_up_vin

power-up-vaon: build/sar_cal.spice merged
	$(SIGNOFF) sim $(RECORDS) power_up --corner $(POWER_UP_CORNERS) -j 2 \
	    --at vaon_delay=10u --at vaon_rise=2u --at vin_rise=2u \
	    --out build/signoff/power_up_vaon

power-up-slow: build/sar_cal.spice merged
	$(SIGNOFF) sim $(RECORDS) power_up --corner $(TYPICAL) \
	    --at vin_rise=120u --at load=1m --at tstop=140u \
	    --out build/signoff/power_up_slow

# The search held at VIN 2.45 V, below the supply range, against 2.7 V at
# the slow corner, nominal and 30 samples each. Rows judged at 2.45 V may
# fail, so the runs' status is left to the comparison, which fails on any
# run without its figures.
CAL_LOW_VIN := 2.45

cal-low-vin: cal-2v7 cal-low
	tclsh scripts/cal_low_vin.tcl build/signoff/cal_2v7 build/signoff/cal_low

cal-2v7: build/sar_cal.spice merged
	-$(SIGNOFF) sim $(RECORDS) cal --corner ss_2v7_m40C --samples 30 -j 4 \
	    --out build/signoff/cal_2v7

cal-low: build/sar_cal.spice merged
	-$(SIGNOFF) sim $(RECORDS) cal --corner ss_2v7_m40C --samples 30 -j 4 \
	    --at vdd=$(CAL_LOW_VIN) --out build/signoff/cal_low

# Undershoot on the merged netlists against Magic's finger by finger
merge-record: build/sar_cal.spice merged
	tclsh scripts/merge_record.tcl $(CONFIG) load_step undershoot $(TYPICAL) \
	    build/signoff/merge_record

clean:
	rm -rf build
