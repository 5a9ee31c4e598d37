pfet_01v8_lvt and nfet_01v8_lvt off current against length, W 1 um, gate at source, ff, 85 C, 1.05 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
Vdd vdd 0 1.05
Xp035 0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 mult=1 m=1
Xp05 0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 mult=1 m=1
Xp1 0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 mult=1 m=1
Xp2 0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=1 nf=1 mult=1 m=1
Xn015 vdd 0 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 mult=1 m=1
.control
op
print @m.xp035.msky130_fd_pr__pfet_01v8_lvt[id] @m.xp05.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xp2.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xn015.msky130_fd_pr__nfet_01v8_lvt[id]
.endc
.end
