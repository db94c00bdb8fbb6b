* bootsw_xfer (ss_cold): recsar_bootsw static sampled transfer, pedestal and its nonlinearity
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vdd=1.62
.include ../../cells/recsar_bootsw.spice
.include bootsw_xfer_body.inc
.end
