* CORNERS
.lib tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=1.80
.temp 25
.endl tt

.lib ss
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.param supply=1.60
.temp 100
.endl ss
