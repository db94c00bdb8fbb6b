* bootsw_tb (ss_cold): recsar_bootsw Ron, tracking, droop, supply and power-down current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vdd=1.62
.include ../../cells/recsar_bootsw.spice
.include bootsw_tb_body.inc
.end
