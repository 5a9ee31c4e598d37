zcd latch, supply current tracking, at the crossing and fired

Vdd vdd 0 {vdd}
Vcm vcm 0 0.65
Iref vdd bias 252n
Xdiode bias bias 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 mult=1 m=1
Vlatch vlatch 0 {vdd}

* released 10 mV below the crossing, then held at the crossing, then 10 mV above
Vid id 0 pwl(0 -10m 1.1u -10m 1.2u 0 2.2u 0 2.3u 10m)
Einp inp vcm id 0 0.5
Einn inn vcm id 0 -0.5
Vrst rst 0 pwl(0 {vdd} 100n {vdd} 101n 0)
Cout out 0 5f

Xdut vlatch 0 inp inn rst out bias zcd_latch

.control
set num_threads=1
tran 0.5n 3.3u 0 0.5n
let vsupply = v(vdd)[0]
let idd = -i(vlatch)

* each state is read over its last 300 ns
meas tran itrack avg idd from=0.8u to=1.1u
meas tran itrip avg idd from=1.9u to=2.2u
meas tran ifired avg idd from=3.0u to=3.3u
meas tran tracking max v(out) from=0.2u to=2.2u
meas tran fired find v(out) at=3.3u

let idd_track_na = itrack * 1e9
let idd_trip_na = itrip * 1e9
let idd_fired_na = ifired * 1e9
let out_track_frac = tracking / vsupply
let out_fired_frac = fired / vsupply
print idd_track_na
print idd_trip_na
print idd_fired_na
print out_track_frac
print out_fired_frac

* the largest of the three, printed only when the states were the ones meant
if out_track_frac < 0.1
  if out_fired_frac > 0.9
    let idd_ua = max(max(itrack, itrip), ifired) * 1e6
    print idd_ua
  end
end
.endc
.end
