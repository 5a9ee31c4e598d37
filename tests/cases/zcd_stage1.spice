** devices expected from sizes/zcd.tcl
.subckt zcd_stage1 VDD VSS INP INN OUTP OUTN VCM BIAS
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.18 W=5 nf=1 m=4
XM2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.18 W=5 nf=1 m=4
XM3 TAIL BIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 m=4
XM4 OUTN VP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1.5 W=1 nf=1 m=4
XM5 OUTP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1.5 W=1 nf=1 m=4
XM6 VP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1.5 W=1 nf=1 m=1
XM7 VDD OUTP CTAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 m=1
XM8 VDD OUTN CTAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 m=1
XM9 VP VCM CTAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 m=2
XM10 CTAIL BIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 m=1
XC1 VP CTAIL sky130_fd_pr__cap_mim_m3_2 W=9.4 L=7.9 MF=1 m=1
.ends
