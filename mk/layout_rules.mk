#------------------------------------------------------------------------------
# layout_rules.mk  own layout checks: LU.b, wide metal, well rings
#------------------------------------------------------------------------------
KLAYOUT       ?= klayout
LAYOUT_BLOCKS  = $(DRAWN)
LAYOUT_RULES  := $(addprefix layout-rules-,$(LAYOUT_BLOCKS))

# blocks with nBuLay-isolated p-wells, each with its table in layout/
RING_BLOCKS    = sum_drv ea
WELL_RINGS    := $(addprefix well-rings-,$(RING_BLOCKS))
WELL_FILES    := $(RING_BLOCKS:%=build/layout/%.wells)

.PHONY: layout-rules layout-rules-test $(LAYOUT_RULES) well-rings well-rings-test $(WELL_RINGS)

layout-rules: $(LAYOUT_RULES)

layout-rules-test:
	$(KLAYOUT) -b -r tests/test_layout_rules.py

$(LAYOUT_RULES): layout-rules-%: build/layout/%.gds
	$(KLAYOUT) -b -r scripts/layout_rules.py -rd gds=$< -rd cell=$*

# ldo_core's junctions of the wells on port nets must match the drawing.
well-rings: $(WELL_RINGS)
	tclsh scripts/well_junctions.tcl $(RING_BLOCKS)

well-rings-test:
	$(KLAYOUT) -b -r tests/test_well_rings.py
	tclsh tests/test_wells.tcl

$(WELL_RINGS): well-rings-%: build/layout/%.wells
	@cat $<

# The check's output is kept only when it passed, because the
# psr_junctions bench sizes its junctions from it.
build/layout/%.wells: build/layout/%.gds layout/%.tcl scripts/well_rings.py
	rm -f $@
	$(KLAYOUT) -b -r scripts/well_rings.py -rd gds=$< -rd cell=$* -rd table=layout/$*.tcl \
	    > $@.part || { cat $@.part; rm -f $@.part; exit 1; }
	mv $@.part $@
