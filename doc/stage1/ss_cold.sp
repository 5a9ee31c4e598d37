zcd stage 1 schematic at ss, -40 C, 0.95 V, load 5f
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../build/netlist/zcd_stage1.spice
.param vdd=0.95 cload=5f
.temp -40
.include common.sp
