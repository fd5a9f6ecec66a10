# crossings/Makefile.inc: the once-only runs at the crossing corners (outside make check)
#   make crossings                                 every short bench at every crossing
#   make crossings BENCHES="ac stab" CORNERS=...   a part of it
CROSSINGS_CONFIG := crossings/cabimon_crossings.toml

.PHONY: crossings

crossings: all
	tclsh crossings/crossings.tcl $(CROSSINGS_CONFIG) build/crossings "$(BENCHES)" "$(CORNERS)"
