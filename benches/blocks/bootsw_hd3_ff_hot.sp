* bootsw_hd3 (ff_hot): recsar_bootsw pair, tracking-mode HD3 at 1 MHz, 1.4 V pp a side
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125
.param vdd=1.98
.include ../../cells/recsar_bootsw.spice
.include bootsw_hd3_body.inc
.end
