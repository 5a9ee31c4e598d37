zcd stage 1 schematic at sf, -40 C, 1.0 V: the CMFB reference device's VDS and the output common mode
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice sf
.include ../../build/netlist/zcd_stage1.spice
.temp -40
Vdd vdd 0 1.0
Vcm vcm 0 0.65
Iref vdd bias 252n
Xdiode bias bias 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 mult=1 m=1
Vinp inp 0 0.65
Vinn inn 0 0.65
Xdut vdd 0 inp inn outp outn vcm bias zcd_stage1
.control
op
let ref_vds_mv = (v(xdut.vp) - v(xdut.ctail)) * 1000
let voc_v = (v(outp) + v(outn)) / 2
print ref_vds_mv
print voc_v
.endc
.end
