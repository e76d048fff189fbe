* tt sample 1
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option seed=10001 reltol=1e-4
.temp 27
.param vdd=1.8
