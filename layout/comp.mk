# The drawn comparator. layout/comp.tcl (Magic) writes build/layout/recsar_comp.mag and .gds;
# signoff/comp.toml runs DRC (KLayout and Magic), LVS, the C-only extraction and the comparator's row
# on it; layout/png.py (KLayout, layout/layout.mk's rule) draws doc/comp_layout.png from the GDS.
.PHONY: comp-gds comp-signoff

LAYOUT_GDS += build/layout/recsar_comp.gds
comp-gds: build/layout/recsar_comp.gds

build/layout/recsar_comp.gds: layout/comp.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/comp.tcl

# DRC, LVS, extraction, the layout-offset row and the planted layout slip (signoff/comp.toml).
comp-signoff: build/layout/recsar_comp.gds
	signoff run signoff/comp.toml


# `make layout` (layout/layout.mk) draws and signs off the comparator too.
layout: comp-signoff doc/comp_layout.png
