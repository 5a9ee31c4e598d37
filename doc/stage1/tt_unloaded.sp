zcd stage 1 schematic at tt, 27 C, 1.0 V, load 1a
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/zcd_stage1.spice
.param vdd=1.0 cload=1a
.temp 27
.include common.sp
