deck whose measurement finds nothing
Vsupply top 0 {vdd}
Rload top 0 1k
.control
tran 1n 10n
meas tran never when v(top)=5 cross=1
let late_ns = never * 1e9
print late_ns
.endc
.end
