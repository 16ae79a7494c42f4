#------------------------------------------------------------------------------
# layout.mk  drawn blocks, from Magic Tcl to GDS
#------------------------------------------------------------------------------
# Each layout/BLOCK.tcl runs in build/layout and writes BLOCK.mag and
# BLOCK_magic.gds there. The GDS then gets the layers that Magic leaves out.
# The benches simulate build/merged/BLOCK.spice, Magic's extraction with its
# parallel fingers merged.

DRAWN   := ea trim_dac ffa sum_drv
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SIGNOFF ?= signoff

.PHONY: layout merged

layout: $(DRAWN:%=build/layout/%.gds)

merged: $(DRAWN:%=build/merged/%.spice)

build/layout/%.gds: layout/%.tcl layout/draw.tcl scripts/gds_fixup.py
	@mkdir -p build/layout
	rm -f build/layout/$*.mag build/layout/$*_magic.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/$*.tcl < /dev/null > $*_magic.log 2>&1 \
	    || { tail -20 $*_magic.log; exit 1; }
	@test -s build/layout/$*_magic.gds || { tail -20 build/layout/$*_magic.log; \
	    echo "layout: Magic wrote no GDS for $*" >&2; exit 1; }
	klayout -b -r scripts/gds_fixup.py -rd source=build/layout/$*_magic.gds -rd target=$@

# The configuration names the merged netlist as each block's extraction,
# so Magic's own is written with that key emptied.
build/merged/%.spice: build/layout/%.gds analog/%.sp scripts/merge_fingers.tcl
	@mkdir -p build/merged
	$(SIGNOFF) extract signoff/tomtit_rail.toml -D merged= $*
	tclsh scripts/merge_fingers.tcl build/extracted/$*.spice $@
