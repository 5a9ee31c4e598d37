zcd latch, input capacitance of each side in reset, at the common mode

Vdd vdd 0 {vdd}
Vcm vcm 0 0.65
Iref vdd bias 252n
Xdiode bias bias 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 mult=1 m=1

* RST stays high, so the latch holds one state through the operating point
Vinp inp vcm dc 0 ac 0.5
Vinn inn vcm dc 0 ac 0.5 180
Vrst rst 0 {vdd}
Cout out 0 5f

Xdut vdd 0 inp inn rst out bias zcd_latch

.control
set num_threads=1
op
let vsupply = v(vdd)
let rst_state = v(rst) / vsupply
let out_frac = v(out) / vsupply
print rst_state
print out_frac

* Both sides are driven in antiphase, as stage 3 drives them. X follows the
* difference, so INP's share of Miller is about twice what it is with INN held.
ac lin 1 1meg 1meg
let cin_inp_ff = -imag(vinp#branch) / (2 * pi * real(frequency) * 0.5) * 1e15
let cin_inn_ff = imag(vinn#branch) / (2 * pi * real(frequency) * 0.5) * 1e15
print cin_inp_ff
print cin_inn_ff

* each side alone, the other held at the common mode
alter @vinn[acmag] = 0
alter @vinp[acmag] = 1
ac lin 1 1meg 1meg
let cin_inp_alone_ff = -imag(vinp#branch) / (2 * pi * real(frequency)) * 1e15
print cin_inp_alone_ff
alter @vinp[acmag] = 0
alter @vinn[acmag] = 1
alter @vinn[acphase] = 0
ac lin 1 1meg 1meg
let cin_inn_alone_ff = -imag(vinn#branch) / (2 * pi * real(frequency)) * 1e15
print cin_inn_alone_ff
.endc
.end
