bias DAC units at ff, 85 C, 1.05 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.param vdd=1.05
.temp 85
.include mirror.sp
