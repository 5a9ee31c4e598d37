zcd latch on the drawn bias DAC at a low code, INP below INN for 500 us, then above

* the code under test, each bit a static logic level; the DAC starts at the
* top code and steps to it 2 us after RST falls
.param level={code}
.param bit0={level - 2 * floor(level / 2)}
.param bit1={floor(level / 2) - 2 * floor(level / 4)}
.param bit2={floor(level / 4) - 2 * floor(level / 8)}
.param bit3={floor(level / 8) - 2 * floor(level / 16)}
.param bit4={floor(level / 16) - 2 * floor(level / 32)}
.param bit5={floor(level / 32) - 2 * floor(level / 64)}

Vdd vdd 0 {vdd}
Iref iref 0 100n
Vb0 b0 0 pwl(0 {vdd} 3u {vdd} 3.01u {vdd * bit0})
Vb1 b1 0 pwl(0 {vdd} 3u {vdd} 3.01u {vdd * bit1})
Vb2 b2 0 pwl(0 {vdd} 3u {vdd} 3.01u {vdd * bit2})
Vb3 b3 0 pwl(0 {vdd} 3u {vdd} 3.01u {vdd * bit3})
Vb4 b4 0 pwl(0 {vdd} 3u {vdd} 3.01u {vdd * bit4})
Vb5 b5 0 pwl(0 {vdd} 3u {vdd} 3.01u {vdd * bit5})
Xbias vdd 0 iref b0 b1 b2 b3 b4 b5 bias zcd_bias

* INP 50 mV below INN until 500 us after the step, then 50 mV above, each
* through 100 kOhm as from a stage output
Vinp inp_source 0 pwl(0 0.625 503u 0.625 503.1u 0.675)
Vinn inn_source 0 pwl(0 0.675 503u 0.675 503.1u 0.625)
Rinp inp_source inp 100k
Rinn inn_source inn 100k

* RST from an inverter, high for the first microsecond; OUT into 5 fF and an inverter
Vrstb rstb 0 pwl(0 0 1u 0 1.01u {vdd})
Xreset vdd 0 rstb rst inverter
Cout out 0 5f
Xload vdd 0 out outb inverter

.subckt inverter vdd vss a y
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 mult=1 m=1
.ends

Xdut vdd 0 inp inn rst out bias zcd_latch

.control
set num_threads=1
tran 10n 523u 0 500n
let vsupply = v(vdd)[0]
let half = vsupply / 2

meas tran early max v(out) from=1.5u to=503u
meas tran held find v(out) at=503u
meas tran fired find v(out) at=523u
let early_frac = early / vsupply
let fire_frac = fired / vsupply
print early_frac
print fire_frac

* the delay only where OUT was still low when INP passed INN
if held < half
  if fire_frac > 0.9
    meas tran fire_delay when v(out)=$&half rise=1 from=503u
    let fire_us = (fire_delay - 503u) * 1e6
    print fire_us
  end
end
.endc
.end
