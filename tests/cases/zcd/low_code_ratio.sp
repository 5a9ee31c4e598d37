a stage's loads at zero gate drive against its tail at code 1, on the drawn DAC

Vdd vdd 0 {vdd}
Iref iref 0 100n
Vb0 b0 0 {vdd}
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vb5 b5 0 0
Xbias vdd 0 iref b0 b1 b2 b3 b4 b5 bias zcd_bias

* the tail at code 1, its drain where a tail node sits; one side's loads
* with the CMFB's gate at VDD and the output at VCM
Vtail tail 0 0.3
Xtail tail bias 0 0 sky130_fd_pr__nfet_01v8_lvt L={tail_l} W={tail_w} nf=1 mult={tail_fingers} m={tail_fingers}
Vout out 0 0.65
Xload out vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt L={load_l} W={load_w} nf=1 mult={load_fingers} m={load_fingers}

.control
set num_threads=1
op
let tail_na = -i(vtail) * 1e9
let leak_na = i(vout) * 1e9
print tail_na
print leak_na
.endc
.end
