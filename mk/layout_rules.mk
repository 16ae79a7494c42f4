#------------------------------------------------------------------------------
# layout_rules.mk  own LU.b and wide-metal spacing checks
#------------------------------------------------------------------------------
KLAYOUT       ?= klayout
LAYOUT_BLOCKS  = $(DRAWN)
LAYOUT_RULES  := $(addprefix layout-rules-,$(LAYOUT_BLOCKS))

.PHONY: layout-rules layout-rules-test $(LAYOUT_RULES)

layout-rules: $(LAYOUT_RULES)

layout-rules-test:
	$(KLAYOUT) -b -r tests/test_layout_rules.py

$(LAYOUT_RULES): layout-rules-%: build/layout/%.gds
	$(KLAYOUT) -b -r scripts/layout_rules.py -rd gds=$< -rd cell=$*
