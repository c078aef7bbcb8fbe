# mk/layout.mk: the undershoot path drawn by layout/ scripts (GDS in build/gds, never committed)

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := $(filter-out common,$(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/gds/%.gds)
LAYOUT_PNG := $(LAYOUT_CELLS:%=doc/layout_%.png)

.PHONY: gds layout-png

gds: $(LAYOUT_GDS)

# Magic goes on after a script error and the kit's via procedures only warn, so the log is read: any
# error or undersized via fails the cell, and so does a missing GDS.
build/gds/%.gds: layout/%.tcl layout/common.tcl ip/%.sp
	@mkdir -p build/gds build/layout
	@rm -f $@
	@echo "magic: $<"
	@magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > build/layout/$*.log 2>&1; \
	    if grep -E "Error|must be at least" build/layout/$*.log || ! test -s $@; then \
	        echo "layout: $* failed, see build/layout/$*.log"; rm -f $@; exit 1; \
	    fi
	@grep "^layout:" build/layout/$*.log

# Small PNG views for the documentation (committed)
layout-png: $(LAYOUT_PNG)

doc/layout_%.png: build/gds/%.gds layout/png.py
	$(PYTHON) layout/png.py $< $@
