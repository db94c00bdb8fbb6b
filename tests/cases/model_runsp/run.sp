* run at ss, 1.62 V, -40 C, res high, cap high
.param MC_MM_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.option seed=1
.temp -40
.param vdd=1.62
.param vref=1.5
.include cells.spice
V1 a 0 1
.end
