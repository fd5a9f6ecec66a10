# crossings/Makefile.inc: the once-only runs at the crossing corners (outside make check)
#   make crossings                                 every short bench at every crossing
#   make crossings BENCHES="ac stab" CORNERS=...   a part of it
#   CROSSINGS_OUT=build/crossings.long             another table and log folder
CROSSINGS_CONFIG := crossings/cabimon_crossings.toml
CROSSINGS_OUT ?= build/crossings

.PHONY: crossings

crossings: all
	tclsh crossings/crossings.tcl $(CROSSINGS_CONFIG) $(CROSSINGS_OUT) "$(BENCHES)" "$(CORNERS)"
