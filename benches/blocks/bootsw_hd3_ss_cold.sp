* bootsw_hd3 (ss_cold): recsar_bootsw pair, tracking-mode HD3 at 1 MHz, 1.4 V pp a side
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vdd=1.62
.include ../../cells/recsar_bootsw.spice
.include bootsw_hd3_body.inc
.end
