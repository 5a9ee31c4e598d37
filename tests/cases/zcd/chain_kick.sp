zcd stage 1 with copies sized as stages 2 and 3, a common-mode kick or a held overdrive

* the drawn bias DAC at its top code; the latch's input at RST high stood in by its
* capacitance on each of stage 3's outputs, 9.9 fF and 2.3 fF (the latch fit at tt)
Vdd vdd 0 {vdd}
Vcm vcm 0 0.65
Iref iref 0 100n
Xbias vdd 0 iref vdd vdd vdd vdd vdd vdd bias zcd_bias

* the input difference steps to od in 10 ns and is held; kick for 50 ns into
* each of stage 1's outputs at 10 us; the test sets both
Vid id 0 pwl(0 0 10n {od})
Einp inp_source vcm id 0 0.5
Einn inn_source vcm id 0 -0.5
Rinp inp_source inp 10k
Rinn inn_source inn 10k
Ikp 0 o1p pwl(0 0 10u 0 10.001u {kick} 10.05u {kick} 10.051u 0)
Ikn 0 o1n pwl(0 0 10u 0 10.001u {kick} 10.05u {kick} 10.051u 0)

X1 vdd 0 inp inn o1p o1n vcm bias zcd_stage1
X2 vdd 0 o1p o1n o2p o2n vcm bias zcd_stage2
X3 vdd 0 o2p o2n o3p o3n vcm bias zcd_stage3
Cl3p o3p 0 9.9f
Cl3n o3n 0 2.3f

.control
set num_threads=1
tran 1n 20u 0 2n
let c1 = (v(o1p) + v(o1n)) / 2
let c2 = (v(o2p) + v(o2n)) / 2
let c3 = (v(o3p) + v(o3n)) / 2
meas tran c1_max max c1 from=15u to=20u
meas tran c1_min min c1 from=15u to=20u
meas tran c2_max max c2 from=15u to=20u
meas tran c2_min min c2 from=15u to=20u
meas tran c3_max max c3 from=15u to=20u
meas tran c3_min min c3 from=15u to=20u
let swing1_mv = (c1_max - c1_min) * 1000
let swing2_mv = (c2_max - c2_min) * 1000
let swing3_mv = (c3_max - c3_min) * 1000
print swing1_mv swing2_mv swing3_mv
.endc
.end
