* pgate_tb (ss_cold): recsar_pgate wake-up time, VDDAI sag, off leakage, droop under a 2 mA, 1 ns pulse
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vdd=1.62 cda=200p
.include ../../cells/recsar_pgate.spice
.include pgate_tb_body.inc
.end
