zcd stage 1 alone, input-referred offset under mismatch

Vdd vdd 0 {vdd}
Vcm vcm 0 0.65
Iref vdd bias 252n
Xdiode bias bias 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 mult=1 m=1

* differential input split about the common mode
Vid id 0 0
Einp inp vcm id 0 0.5
Einn inn vcm id 0 -0.5

Cloadp outp 0 5f
Cloadn outn 0 5f

Xdut vdd 0 inp inn outp outn vcm bias zcd_stage1

.control
let vod = 0
dc Vid -0.05 0.05 0.001
let vod = v(outp) - v(outn)
meas dc coarse when vod=0 cross=1

* refine twice around the crossing, 20 uV then 1 uV steps
let low = coarse - 0.001
let high = coarse + 0.001
dc Vid $&low $&high 2e-5
let vod = v(outp) - v(outn)
meas dc middle when vod=0 cross=1
let low = middle - 2e-5
let high = middle + 2e-5
dc Vid $&low $&high 1e-6
let vod = v(outp) - v(outn)
meas dc fine when vod=0 cross=1

let vos_mv = fine * 1000
print vos_mv
.endc
.end
