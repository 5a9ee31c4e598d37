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
let gmb = abs(@m.x1.msky130_fd_pr__DEVICE[gmbs])
let vth = abs(@m.x1.msky130_fd_pr__DEVICE[vth])
let cgso = @m.x1.msky130_fd_pr__DEVICE[cgso]
let cgdo = @m.x1.msky130_fd_pr__DEVICE[cgdo]
let cgg = @m.x1.msky130_fd_pr__DEVICE[cgg] + cgso + cgdo + @m.x1.msky130_fd_pr__DEVICE[cgbo]
let cgs = cgso - @m.x1.msky130_fd_pr__DEVICE[cgs]
let cgd = cgdo - @m.x1.msky130_fd_pr__DEVICE[cgd]
let cdd = @m.x1.msky130_fd_pr__DEVICE[cdd] + cgdo + @m.x1.msky130_fd_pr__DEVICE[capbd]
print id gm gds gmb vth cgg cgs cgd cdd
.endc
.end
