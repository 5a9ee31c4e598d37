zcd stage 1 on the drawn bias DAC held past balance, the swing of its output common mode

* the bias DAC at its top code
Vdd vdd 0 {vdd}
Vcm vcm 0 0.65
Iref iref 0 100n
Vb0 b0 0 {vdd}
Vb1 b1 0 {vdd}
Vb2 b2 0 {vdd}
Vb3 b3 0 {vdd}
Vb4 b4 0 {vdd}
Vb5 b5 0 {vdd}
Xbias vdd 0 iref b0 b1 b2 b3 b4 b5 bias zcd_bias

* the input difference steps from balance to the overdrive in 10 ns and is held
* there; each input moves by half of it, through 10 kOhm, about VCM
.param od={overdrive}
Vid id 0 pwl(0 0 10n {od})
Einp inp_source vcm id 0 0.5
Einn inn_source vcm id 0 -0.5
Rinp inp_source inp 10k
Rinn inn_source inn 10k

Cloadp outp 0 5f
Cloadn outn 0 5f

Xdut vdd 0 inp inn outp outn vcm bias zcd_stage1

.control
set num_threads=1

* a step of 2 ns at most takes 60 or more points in each period up to 8 MHz
tran 1n 20u 0 2n

let voc = (v(outp) + v(outn)) / 2
meas tran voc_max max voc from=15u to=20u
meas tran voc_min min voc from=15u to=20u
let swing_mv = (voc_max - voc_min) * 1000
print swing_mv

* where the outputs stand, as a reading beside the row
meas tran outp_v avg v(outp) from=15u to=20u
meas tran outn_v avg v(outn) from=15u to=20u
print outp_v
print outn_v
.endc
.end
