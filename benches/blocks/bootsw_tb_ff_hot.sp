* bootsw_tb (ff_hot): recsar_bootsw Ron, tracking, droop, supply and power-down current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125
.param vdd=1.98
.include ../../cells/recsar_bootsw.spice
.include bootsw_tb_body.inc
.end
