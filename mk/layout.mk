# Drawn blocks, each from its Magic script

MAGIC ?= magic
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BUILD := build/layout
LAYOUT_BLOCKS := $(patsubst layout/%.tcl,%,$(wildcard layout/frolt_*.tcl))

.PHONY: layout layout-png

layout: $(foreach block,$(LAYOUT_BLOCKS),$(LAYOUT_BUILD)/$(block)/$(block).gds)

# Pictures for the documents, committed beside the scripts that draw them
layout-png: layout
	@for block in $(LAYOUT_BLOCKS); do \
		echo "rendering $$block"; \
		$(LAYOUT_PYTHON) layout/render_layout.py $(LAYOUT_BUILD)/$$block/$$block.gds doc/$${block}_layout.png || exit 1; \
	done

# Run each script in a folder of its own, because Magic writes a .mag there for every generated device.
# Standard input is closed so that a failing script cannot wait at Magic's prompt.
define layout_rule
$(LAYOUT_BUILD)/$(1)/$(1).gds: layout/$(1).tcl
	@mkdir -p $$(@D)
	@echo "drawing $(1)"
	@rm -f $$@
	@cd $$(@D) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$(1).tcl < /dev/null > magic.log 2>&1 \
		|| { tail -n 20 $$(@D)/magic.log; echo "magic failed on layout/$(1).tcl"; exit 1; }
	@test -s $$@ || { tail -n 20 $$(@D)/magic.log; echo "layout/$(1).tcl wrote no $$@"; exit 1; }
endef
$(foreach block,$(LAYOUT_BLOCKS),$(eval $(call layout_rule,$(block))))
