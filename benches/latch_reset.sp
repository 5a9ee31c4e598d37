zcd latch, reset held and released with INP above INN

Vdd vdd 0 {vdd}
Vcm vcm 0 0.65
Iref vdd bias 252n
Xdiode bias bias 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 mult=1 m=1

* the latch has a supply of its own, so its current reads on Vlatch
Vlatch vlatch 0 {vdd}

* INP 0.25 V above INN throughout: the latch fires at the first release, is
* reset with the input still high, and must fire again at once at the second
Vid id 0 0.25
Einp inp vcm id 0 0.5
Einn inn vcm id 0 -0.5
Vrst rst 0 pwl(0 {vdd} 100n {vdd} 101n 0 600n 0 601n {vdd} 1600n {vdd} 1601n 0)
Cout out 0 5f

Xdut vlatch 0 inp inn rst out bias zcd_latch

.control
set num_threads=1
tran 0.5n 2.2u 0 0.5n
let vsupply = v(vdd)[0]
let half = vsupply / 2
let idd = -i(vlatch)

meas tran fired find v(out) at=590n
meas tran held max v(out) from=700n to=1600n
meas tran released find v(out) at=2.1u
meas tran ireset avg idd from=1.1u to=1.6u
meas tran release_delay trig v(rst) val=$&half fall=2 targ v(out) val=$&half rise=2

let out_fired_frac = fired / vsupply
let out_reset_frac = held / vsupply
let out_release_frac = released / vsupply
let idd_reset_na = ireset * 1e9
let release_ns = release_delay * 1e9
print out_fired_frac
print out_reset_frac
print out_release_frac
print idd_reset_na
print release_ns
.endc
.end
