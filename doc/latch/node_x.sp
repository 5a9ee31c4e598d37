latch at the crossing, tt, 27 C, 1.0 V: capacitance of node X from its devices
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/zcd_latch.spice
.temp 27
Vdd vdd 0 1.0
Iref vdd bias 252n
Xdiode bias bias 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 mult=1 m=1
Vinp inp 0 0.65
Vinn inn 0 0.65
Vrst rst 0 0
Xdut vdd 0 inp inn rst out bias zcd_latch
.nodeset v(xdut.q)=0 v(xdut.en)=1.0 v(xdut.y)=0
.control
op
let sense_cgg = @m.xdut.xm10.msky130_fd_pr__pfet_01v8_lvt[cgg]
let pair_cdd = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[cdd]
let mirror_cdd = @m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[cdd]
let x_ff = (sense_cgg + pair_cdd + 2 * mirror_cdd) * 1e15
print v(xdut.x) v(xdut.a) v(xdut.y) sense_cgg pair_cdd mirror_cdd x_ff
.endc
.end
