* operating point and small-signal figures of stage 1, shared by the corner decks

Vdd vdd 0 {vdd}
Vcm vcm 0 0.65
Iref vdd bias 630n
Xdiode bias bias 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=2 m=2
Vinp inp 0 dc 0.65 ac 0.5
Vinn inn 0 dc 0.65 ac -0.5
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}
Xdut vdd 0 inp inn outp outn vcm bias zcd_stage1

.control
op
print @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
print @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
print @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gds]
print @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs]
print @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]
print @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[cgs]
print @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[cgd]
print @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[cgb]
print @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[id]
print @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[gm]
print @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[gds]
print @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[vgs]
print @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[vds]
print @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[cgs]
print @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[cgd]
print @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[cgb]
print @m.xdut.xm9.msky130_fd_pr__nfet_01v8_lvt[id]
print @m.xdut.xm9.msky130_fd_pr__nfet_01v8_lvt[gm]
print @m.xdut.xm9.msky130_fd_pr__nfet_01v8_lvt[gds]
print @m.xdut.xm9.msky130_fd_pr__nfet_01v8_lvt[vgs]
print @m.xdut.xm9.msky130_fd_pr__nfet_01v8_lvt[vds]
print @m.xdut.xm9.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xdut.xm9.msky130_fd_pr__nfet_01v8_lvt[cgs]
print @m.xdut.xm9.msky130_fd_pr__nfet_01v8_lvt[cgd]
print @m.xdut.xm9.msky130_fd_pr__nfet_01v8_lvt[cgb]
print @m.xdut.xm10.msky130_fd_pr__nfet_01v8_lvt[id]
print @m.xdut.xm10.msky130_fd_pr__nfet_01v8_lvt[gm]
print @m.xdut.xm10.msky130_fd_pr__nfet_01v8_lvt[gds]
print @m.xdut.xm10.msky130_fd_pr__nfet_01v8_lvt[vgs]
print @m.xdut.xm10.msky130_fd_pr__nfet_01v8_lvt[vds]
print @m.xdut.xm10.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xdut.xm10.msky130_fd_pr__nfet_01v8_lvt[cgs]
print @m.xdut.xm10.msky130_fd_pr__nfet_01v8_lvt[cgd]
print @m.xdut.xm10.msky130_fd_pr__nfet_01v8_lvt[cgb]
print @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[gm]
print @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[gds]
print @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[vgs]
print @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]
print @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[vth]
print v(outp) v(outn) v(xdut.tail) v(xdut.vp) v(xdut.ctail) v(bias) i(vdd)

ac dec 50 100 1g
let gain = vdb(outp, outn)
meas ac gain_db find gain at=100
let corner_db = gain_db - 10 * log10(2)
meas ac bw_hz when gain=corner_db fall=1
.endc
.end
