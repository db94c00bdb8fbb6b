* pgate_tb (ff_hot): recsar_pgate wake-up time, VDDAI sag, off leakage, droop under a 2 mA, 1 ns pulse
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125
.param vdd=1.98 cda=200p
.include ../../cells/recsar_pgate.spice
.include pgate_tb_body.inc
.end
