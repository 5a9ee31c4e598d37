latch set node at code 1, fs, 85 C, 1.05 V: what leaks into Y and what sinks from it
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice fs
.temp 85
Vdd vdd 0 1.05

* the bias diode at code 1, one unit of IREF/25
Iref vdd bias 4n
Xdiode bias bias 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 mult=1 m=1

* pmos off with Y near VSS: the sense device, the hold device as it was
* and as it is, and one side of the mirror with X at the supply
Vy y 0 0.1
Xsense y vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=1 nf=1 mult=1 m=1
Xhold_lvt yl vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=1 nf=1 mult=1 m=1
Vyl yl 0 0.1
Xhold yr vdd vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 mult=1 m=1
Vyr yr 0 0.1
Xmirror xm vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=1 nf=1 mult=2 m=2
Vxm xm 0 0.6

* the limit stack, three units on the bias line
Vlimit limit 0 0.1
Xl1 limit bias l1 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=1 m=1
Xl2 l1 bias l2 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=1 m=1
Xl3 l2 bias 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=1 m=1

* the replica into its diode, and its two sinks
Xreplica c vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=1 nf=1 mult=1 m=1
Xrdiode c c 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=1 m=1
Vset set 0 0.1
Xset set c 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=2 m=2
Vtail tail 0 0.3
Xtail tail c 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 mult=1 m=1

* the latch's tail of three units at code 1
Vamp amp 0 0.3
Xt1 amp bias t1 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=1 m=1
Xt2 t1 bias t2 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=1 m=1
Xt3 t2 bias 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=1 m=1

.control
op
let sense_na = i(vy) * 1e9
let hold_lvt_na = i(vyl) * 1e9
let hold_na = i(vyr) * 1e9
let mirror_na = i(vxm) * 1e9
let limit_na = -i(vlimit) * 1e9
let set_sink_na = -i(vset) * 1e9
let tail_sink_na = -i(vtail) * 1e9
let tail_na = -i(vamp) * 1e9
print sense_na hold_lvt_na hold_na mirror_na limit_na set_sink_na tail_sink_na tail_na
.endc
.end
