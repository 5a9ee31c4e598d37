stage 1's CMFB reference device, VDS at balance with the bench's ideal bias line

Vdd vdd 0 {vdd}
Vcm vcm 0 0.65
Iref vdd bias 252n
Xdiode bias bias 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 mult=1 m=1
Vinp inp 0 0.65
Vinn inn 0 0.65
Xdut vdd 0 inp inn outp outn vcm bias zcd_stage1

.control
set num_threads=1
op
let ref_vds_mv = (v(xdut.vp) - v(xdut.ctail)) * 1000
print ref_vds_mv
.endc
.end
