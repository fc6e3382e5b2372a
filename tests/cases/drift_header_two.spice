* tt sample 3
.param MC_MM_SWITCH=1
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.option seed=3
.temp 27
.param vdd=1.8
.temp 85
