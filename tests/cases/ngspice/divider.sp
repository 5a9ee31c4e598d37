resistor divider with a known midpoint
Vsupply top 0 {vdd}
Rupper top mid 3k
Rlower mid 0 1k
.control
op
let mid_mv = v(mid) * 1000
print mid_mv
echo "ratio = 0.25"
.endc
.end
