zcd stage 1's common-mode loop broken at the sense gates, at balance

* the bench's ideal bias line, both inputs at VCM through 10 kOhm, 5 fF on each output
Vdd vdd 0 {vdd}
Vcm vcm 0 0.65
Iref vdd bias 252n
Xdiode bias bias 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 mult=1 m=1
Rinp vcm inp 10k
Rinn vcm inn 10k
Cloadp outp 0 5f
Cloadn outn 0 5f

* the stage's copy has its sense gates on ports SP and SN, each driven by
* its output through a source in series, which carries the injection
Vip outp sp dc 0 ac 1
Vin outn sn dc 0 ac 1
Xdut vdd 0 inp inn outp outn vcm bias sp sn zcd_stage1_broken

.control
set num_threads=1
ac dec 50 1k 1g
let loop = -(v(outp) + v(outn)) / (v(sp) + v(sn))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac dc_db find loop_db at=1k
meas ac crossover_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg when loop_db=0 fall=1
let margin_deg = 180 + phase_deg
print margin_deg
.endc
.end
