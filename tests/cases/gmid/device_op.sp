one table device at one bias, for the table point check

* a pfet's terminals go below its source, as in the table sweep
Vg g 0 {vgs * sign}
Vd d 0 {vds * sign}
Vb b 0 {-vsb * sign}
X1 d g 0 b sky130_fd_pr__DEVICE l={l} w={w} nf=1 ad={0.29 * w} as={0.29 * w}
+ pd={2 * (w + 0.29)} ps={2 * (w + 0.29)}

.control
op
let id = abs(@m.x1.msky130_fd_pr__DEVICE[id])
let gm = abs(@m.x1.msky130_fd_pr__DEVICE[gm])
let gds = abs(@m.x1.msky130_fd_pr__DEVICE[gds])
print id gm gds
.endc
.end
