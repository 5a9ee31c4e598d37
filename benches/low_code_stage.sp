zcd stage 1 on the drawn bias DAC, gain and output common mode at a low code against the top code

* the code under test, or the top code while top is 1; each bit is a static logic level
.param level={code}
.param top=1
.param bit0={top + (1 - top) * (level - 2 * floor(level / 2))}
.param bit1={top + (1 - top) * (floor(level / 2) - 2 * floor(level / 4))}
.param bit2={top + (1 - top) * (floor(level / 4) - 2 * floor(level / 8))}
.param bit3={top + (1 - top) * (floor(level / 8) - 2 * floor(level / 16))}
.param bit4={top + (1 - top) * (floor(level / 16) - 2 * floor(level / 32))}
.param bit5={top + (1 - top) * (floor(level / 32) - 2 * floor(level / 64))}

Vdd vdd 0 {vdd}
Vcm vcm 0 0.65
Iref iref 0 100n
Vb0 b0 0 {vdd * bit0}
Vb1 b1 0 {vdd * bit1}
Vb2 b2 0 {vdd * bit2}
Vb3 b3 0 {vdd * bit3}
Vb4 b4 0 {vdd * bit4}
Vb5 b5 0 {vdd * bit5}
Xbias vdd 0 iref b0 b1 b2 b3 b4 b5 bias zcd_bias

* inputs about VCM through 10 kOhm, 5 fF on each output
Vinp inp_source 0 dc 0.65 ac 0.5
Vinn inn_source 0 dc 0.65 ac -0.5
Rinp inp_source inp 10k
Rinn inn_source inn 10k
Cloadp outp 0 5f
Cloadn outn 0 5f

Xdut vdd 0 inp inn outp outn vcm bias zcd_stage1

.control
set num_threads=1

* the top code first, then the code under test
alterparam top=1
reset
op
let voc = (v(outp) + v(outn)) / 2
let voc_top_mv = (voc - 0.65) * 1000
print voc_top_mv
set voc_top = $&voc
ac dec 20 10 1meg
let gain = vdb(outp, outn)
meas ac gain_top_db find gain at=10
set gain_top = $&gain_top_db

alterparam top=0
reset
op
let voc = (v(outp) + v(outn)) / 2
let voc_mv = (voc - 0.65) * 1000
let cm_shift_mv = abs(voc - $voc_top) * 1000
print voc_mv
print cm_shift_mv
ac dec 20 10 1meg
let gain = vdb(outp, outn)
meas ac gain_db find gain at=10
let gain_change_db = gain_db - $gain_top
print gain_change_db
.endc
.end
