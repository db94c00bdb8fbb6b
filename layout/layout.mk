# The drawn DAC core. layout/dac.tcl (Magic) writes build/layout/recsar_dac.mag and .gds from the
# netlist's generator (cells/recsar_dac.py, which reads rtl/recsar_pkg.sv); signoff/dac.toml runs DRC
# (KLayout and Magic), LVS, the C-only extraction and the rows on it; layout/png.py (KLayout) draws each
# drawn block's doc/BLOCK_layout.png from its GDS (other blocks add `layout: doc/BLOCK_layout.png`).
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout dac-gds dac-signoff

# The drawn blocks' GDS, which the converter configuration reads (the top Makefile's VIEWS).
LAYOUT_GDS := build/layout/recsar_dac.gds

# The GDS alone (what a configuration with recsar_dac's layout key needs before signoff runs).
dac-gds: build/layout/recsar_dac.gds

build/layout/recsar_dac.gds: layout/dac.tcl cells/recsar_dac.py rtl/recsar_pkg.sv
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dac.tcl

# DRC, LVS, extraction, the rows and the planted layout slip (signoff/dac.toml); CI runs this.
dac-signoff: build/layout/recsar_dac.gds
	signoff run signoff/dac.toml

layout: dac-signoff doc/dac_layout.png

doc/%_layout.png: build/layout/recsar_%.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@
