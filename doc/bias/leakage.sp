bias DAC at code 0, ff, 85 C, 1.05 V: current into the diode through three switch arrangements
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.param vdd=1.05

* one branch of n units of 1 x 4 um on the reference's gate, switched off: N at VDD, its bit at 0
.subckt single g out vdd n=1 s=1
Xu d g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 mult={n} m={n}
Xs out vdd d vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 mult={s} m={s}
.ends
.subckt stacked g out vdd n=1 s=1
Xu d g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 mult={n} m={n}
Xs e vdd d vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 mult={s} m={s}
Xt out vdd e vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 mult={s} m={s}
.ends
.subckt shunted g out vdd n=1 s=1
Xu d g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 mult={n} m={n}
Xs e vdd d vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 mult={s} m={s}
Xt out vdd e vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 mult={s} m={s}
Xh e vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 mult=1 m=1
.ends

* six branches of each kind on a diode of their own, its source on a 0 V source

Vdd vdd 0 {vdd}
Iref g 0 100n
Xref g g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 mult=25 m=25

Xa0 g a vdd single n=1 s=1
Xa1 g a vdd single n=2 s=1
Xa2 g a vdd single n=4 s=1
Xa3 g a vdd single n=8 s=1
Xa4 g a vdd single n=16 s=2
Xa5 g a vdd single n=32 s=4
Xda a a sa 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 mult=1 m=1
Va sa 0 0

Xb0 g b vdd stacked n=1 s=1
Xb1 g b vdd stacked n=2 s=1
Xb2 g b vdd stacked n=4 s=1
Xb3 g b vdd stacked n=8 s=1
Xb4 g b vdd stacked n=16 s=2
Xb5 g b vdd stacked n=32 s=4
Xdb b b sb 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 mult=1 m=1
Vb sb 0 0

Xc0 g c vdd shunted n=1 s=1
Xc1 g c vdd shunted n=2 s=1
Xc2 g c vdd shunted n=4 s=1
Xc3 g c vdd shunted n=8 s=1
Xc4 g c vdd shunted n=16 s=2
Xc5 g c vdd shunted n=32 s=4
Xdc c c sc 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 mult=1 m=1
Vc sc 0 0

.control
op
let single_na = i(va) * 1e9
let stacked_na = i(vb) * 1e9
let shunted_na = i(vc) * 1e9
print single_na stacked_na shunted_na
.endc
.end
