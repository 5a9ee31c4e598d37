zcd stage 1 alone, differential gain, bandwidth and tail headroom

* bias line as the bias DAC drives it at the top code (63 units of 4 nA)
Vdd vdd 0 {vdd}
Vcm vcm 0 0.65
Iref vdd bias 252n
Xdiode bias bias 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 mult=1 m=1

Vinp inp 0 dc 0.65 ac 0.5
Vinn inn 0 dc 0.65 ac -0.5

* input capacitance of one side of the stage 2 pair, doc/stage1.rst
Cloadp outp 0 5f
Cloadn outn 0 5f

Xdut vdd 0 inp inn outp outn vcm bias zcd_stage1

.control
op
let tail_vds_mv = v(xdut.tail) * 1000
let vod_mv = (v(outp) - v(outn)) * 1000
let voc_mv = (v(outp) + v(outn)) * 500
print tail_vds_mv vod_mv voc_mv

ac dec 100 100 1g
let gain = vdb(outp, outn)
meas ac gain_db find gain at=100
let corner_db = gain_db - 10 * log10(2)
meas ac bw_hz when gain=corner_db fall=1
let bw_mhz = bw_hz / 1e6
print bw_mhz
.endc
.end
