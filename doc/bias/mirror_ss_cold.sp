bias DAC units at ss, -40 C, 0.95 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd=0.95
.temp -40
.include mirror.sp
