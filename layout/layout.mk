# The drawn DAC core. layout/dac.tcl (Magic) writes build/layout/recsar_dac.mag and .gds;
# signoff/dac.toml runs DRC (KLayout and Magic), LVS, the C-only extraction and the weight row on it;
# layout/dac_png.py (KLayout) draws doc/dac_layout.png from the GDS.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout dac-gds dac-signoff

# The drawn blocks' GDS, which the converter configuration reads (the top Makefile's VIEWS).
LAYOUT_GDS := build/layout/recsar_dac.gds

# The GDS alone (what a configuration with recsar_dac's layout key needs before signoff runs).
dac-gds: build/layout/recsar_dac.gds

build/layout/recsar_dac.gds: layout/dac.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dac.tcl

# DRC, LVS, extraction, the weight row and the planted layout slip (signoff/dac.toml); CI runs this.
dac-signoff: build/layout/recsar_dac.gds
	signoff run signoff/dac.toml

layout: dac-signoff
	klayout -zz -r layout/dac_png.py -rd gds=build/layout/recsar_dac.gds -rd png=doc/dac_layout.png
