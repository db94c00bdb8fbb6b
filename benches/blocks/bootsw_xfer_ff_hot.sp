* bootsw_xfer (ff_hot): recsar_bootsw static sampled transfer, pedestal and its nonlinearity
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125
.param vdd=1.98
.include ../../cells/recsar_bootsw.spice
.include bootsw_xfer_body.inc
.end
