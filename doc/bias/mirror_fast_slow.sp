bias DAC units at sf, 27 C, 1.0 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice sf
.param vdd=1.0
.temp 27
.include mirror.sp
