bias DAC at the top code, ss, -40 C, 0.95 V: branch drains, switch midpoints and the bias line
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vdd=0.95
.include ../../build/netlist/zcd_bias.spice
Vdd vdd 0 {vdd}
Iref iref 0 100n
Vbits bits 0 {vdd}
Xdut vdd 0 iref bits bits bits bits bits bits bias zcd_bias
.control
op
let bias_v = v(bias)
let unit_vsd_b0 = v(vdd) - v(xdut.d0)
let unit_vsd_b5 = v(vdd) - v(xdut.d5)
let reference_vsd = v(vdd) - v(iref)
let switch_drop_b0 = v(xdut.d0) - v(bias)
let switch_drop_b5 = v(xdut.d5) - v(xdut.e5)
let stack_drop_b5 = v(xdut.d5) - v(bias)
let upper_vsg_b5 = v(xdut.d5)
let lower_vsg_b5 = v(xdut.e5)
print bias_v unit_vsd_b0 unit_vsd_b5 reference_vsd switch_drop_b0 switch_drop_b5 stack_drop_b5 upper_vsg_b5 lower_vsg_b5
.endc
.end
