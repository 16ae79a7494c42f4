#------------------------------------------------------------------------------
# layout_rules.mk  own layout checks: LU.b, wide metal, well rings
#------------------------------------------------------------------------------
KLAYOUT       ?= klayout
LAYOUT_BLOCKS  = $(DRAWN)
LAYOUT_RULES  := $(addprefix layout-rules-,$(LAYOUT_BLOCKS))

# blocks with nBuLay-isolated p-wells, each with its table in layout/
RING_BLOCKS    = sum_drv ea
WELL_RINGS    := $(addprefix well-rings-,$(RING_BLOCKS))

.PHONY: layout-rules layout-rules-test $(LAYOUT_RULES) well-rings well-rings-test $(WELL_RINGS)

layout-rules: $(LAYOUT_RULES)

layout-rules-test:
	$(KLAYOUT) -b -r tests/test_layout_rules.py

$(LAYOUT_RULES): layout-rules-%: build/layout/%.gds
	$(KLAYOUT) -b -r scripts/layout_rules.py -rd gds=$< -rd cell=$*

well-rings: $(WELL_RINGS)

well-rings-test:
	$(KLAYOUT) -b -r tests/test_well_rings.py

$(WELL_RINGS): well-rings-%: build/layout/%.gds layout/%.tcl
	$(KLAYOUT) -b -r scripts/well_rings.py -rd gds=$< -rd cell=$* -rd table=layout/$*.tcl
