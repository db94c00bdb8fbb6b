* bootsw_tb (tt): recsar_bootsw Ron, tracking, droop, supply and power-down current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ../../cells/recsar_bootsw.spice
.include bootsw_tb_body.inc
.end
