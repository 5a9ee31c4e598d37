zcd stage 1 driving a stage 2 of other sizes, differential gain and bandwidth of stage 1

Vdd vdd 0 {vdd}
Vcm vcm 0 0.65
Iref vdd bias 252n
Xdiode bias bias 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 mult=1 m=1

Vinp inp 0 dc 0.65 ac 0.5
Vinn inn 0 dc 0.65 ac -0.5

Xfirst vdd 0 inp inn s1p s1n vcm bias zcd_stage1
Xsecond vdd 0 s1p s1n s2p s2n vcm bias zcd_stage2
Cloadp s2p 0 5f
Cloadn s2n 0 5f

.control
op
let vod1_mv = (v(s1p) - v(s1n)) * 1000
let vod2_mv = (v(s2p) - v(s2n)) * 1000
print vod1_mv vod2_mv

ac dec 100 100 1g
let gain1 = vdb(s1p, s1n)
let gain2 = vdb(s2p, s2n) - vdb(s1p, s1n)
meas ac gain1_db find gain1 at=100
meas ac gain2_db find gain2 at=100
let corner_db = gain1_db - 10 * log10(2)
meas ac bw1_hz when gain1=corner_db fall=1
let bw1_mhz = bw1_hz / 1e6
print bw1_mhz
.endc
.end
