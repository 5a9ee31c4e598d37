zcd stage bench, bias line as the first bias DAC drove it at the top code

Vdd vdd 0 {vdd}
Iref vdd bias 630n
Xdiode bias bias 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=2 m=2
.end
