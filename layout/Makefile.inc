# layout/Makefile.inc: the drawn Gm-C core, included by the top Makefile.
# Paths are relative to the project root, where make runs.

MAGIC_IHP  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS := build/layout/gmc_core.gds

.PHONY: layout layout-png layout-rules

# The GDS that signoff/gmc_core.toml reads; Magic runs in build/layout for its scratch files.
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/gmc_core.tcl
	@mkdir -p $(@D) && rm -f $@
	cd $(@D) && $(MAGIC_IHP) ../../layout/gmc_core.tcl </dev/null >gmc_core.log 2>&1 || true
	@test -s $@ || { grep -i -B2 -A2 error $(@D)/gmc_core.log | tail -20; echo "layout: $@ not written"; exit 1; }
	@grep '^gmc_core:' $(@D)/gmc_core.log

# The picture of the layout in the docs (committed; remake it after a layout change).
layout-png: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/gmc_core_png.py $(LAYOUT_GDS) docs/img/gmc_core_layout.png

# The kit's latch-up (LU.b) and wide-metal spacing rules, measured by the project's own script.
layout-rules: $(LAYOUT_GDS)
	$(PYTHON) scripts/rules_check.py $(LAYOUT_GDS)
