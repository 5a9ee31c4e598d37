* 25 pfet_01v8_lvt units of W 1 um as a diode at IREF, and 25 more with their drains held at 0.55 V,
* the level of the branch drains at the top code, for units of L 2, 3 and 4 um; the bias diode at 252 nA
Vdd vdd 0 {vdd}
X2 g2 g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=1 nf=1 mult=25 m=25
X3 g3 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=3 W=1 nf=1 mult=25 m=25
X4 g4 g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 mult=25 m=25
I2 g2 0 100n
I3 g3 0 100n
I4 g4 0 100n
V2 o2 0 0.55
V3 o3 0 0.55
V4 o4 0 0.55
Xo2 o2 g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=1 nf=1 mult=25 m=25
Xo3 o3 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=3 W=1 nf=1 mult=25 m=25
Xo4 o4 g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 mult=25 m=25
Ibias vdd bias 252n
Xdiode bias bias 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 mult=1 m=1
.control
op
let vsg_l2 = v(vdd) - v(g2)
let vsg_l3 = v(vdd) - v(g3)
let vsg_l4 = v(vdd) - v(g4)
let out_l2_na = i(v2) * 1e9
let out_l3_na = i(v3) * 1e9
let out_l4_na = i(v4) * 1e9
let bias_v = v(bias)
print vsg_l2 vsg_l3 vsg_l4 out_l2_na out_l3_na out_l4_na bias_v
.endc
.end
