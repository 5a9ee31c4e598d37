* pfet_01v8_lvt diode at half the latch's tail, W 1 um, against length and fingers, and the tail
* of three 1 x 1 um units in series against the bias diode, one 1 x 2 um finger at 252 nA; shared by the corner decks
Vdd vdd 0 {vdd}
Xa a a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 mult=2 m=2
Xb b b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=1 nf=1 mult=1 m=1
Xc c c vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=1 nf=1 mult=2 m=2
Ia a 0 43.5n
Ib b 0 43.5n
Ic c 0 43.5n
Iref vdd bias 252n
Xdiode bias bias 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 mult=1 m=1
Vtail tail 0 0.2
Xt1 tail bias t1 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=1 m=1
Xt2 t1 bias t2 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=1 m=1
Xt3 t2 bias 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=1 m=1
.control
op
let vsg_l1_x2 = v(vdd) - v(a)
let vsg_l2 = v(vdd) - v(b)
let vsg_l2_x2 = v(vdd) - v(c)
let tail_na = -i(vtail) * 1e9
print vsg_l1_x2 vsg_l2 vsg_l2_x2 v(bias) tail_na
.endc
.end
