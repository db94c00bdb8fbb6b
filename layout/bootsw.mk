# The drawn sampling switch. layout/bootsw.tcl (Magic) writes build/layout/recsar_bootsw.mag and .gds;
# signoff/bootsw.toml runs DRC (KLayout and Magic), LVS, the C-only extraction and the switch's HD3 row on
# it (its loads, the drawn DAC core and comparator, come from dac-gds and comp-gds); layout/png.py (KLayout, layout/layout.mk's rule) draws
# doc/bootsw_layout.png from the GDS.
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: bootsw-gds bootsw-signoff

LAYOUT_GDS += build/layout/recsar_bootsw.gds
bootsw-gds: build/layout/recsar_bootsw.gds

build/layout/recsar_bootsw.gds: layout/bootsw.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bootsw.tcl

# DRC, LVS, extraction, the HD3 row and the planted layout slip (signoff/bootsw.toml).
bootsw-signoff: build/layout/recsar_bootsw.gds build/layout/recsar_dac.gds build/layout/recsar_comp.gds
	signoff run signoff/bootsw.toml


layout: bootsw-signoff doc/bootsw_layout.png
