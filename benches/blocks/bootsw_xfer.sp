* bootsw_xfer (tt): recsar_bootsw static sampled transfer, pedestal and its nonlinearity
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ../../cells/recsar_bootsw.spice
.include bootsw_xfer_body.inc
.end
