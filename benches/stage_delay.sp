zcd stage 1 alone, delay against input slope

Vdd vdd 0 {vdd}
Vcm vcm 0 0.65
Iref vdd bias 252n
Xdiode bias bias 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 mult=1 m=1

* the ramp starts at -0.15 V, just outside the stage's linear range of about
* +-80 mV, so that the pair's current and the output both start saturated
.param vstart=0.15
.csparam vstart={vstart}
.param slope=1e3
.param tcross={vstart/slope}

* the ramp runs on to 3 vstart, so it still rises when the output crosses late at the fastest slope
Vid id 0 pwl(0 {-vstart} {tcross} 0 {4*tcross} {3*vstart})
Einp inp vcm id 0 0.5
Einn inn vcm id 0 -0.5

* a breakpoint every nanosecond from 200 ns before the crossing holds the time step there
Vpace pace 0 pulse(0 1 {max(tcross - 200n, 0)} 1n 1n 1n 4n)
Rpace pace 0 1k

Cloadp outp 0 5f
Cloadn outn 0 5f

Xdut vdd 0 inp inn outp outn vcm bias zcd_stage1

.control
set num_threads=1

* slowest slope of the request, fastest as stage 3 sees it through two stages of 24.6 dB
let slowest = 339.3
let fastest = 33.93e3 * 10^(2 * 24.6 / 20)

let k = 0
while k < 5
  let n = k + 1
  let slope = slowest * (fastest / slowest)^(k / 4)
  alterparam slope = $&slope
  reset
  let tcross = vstart / slope
  let tstop = tcross + 500n
  let tmax = tcross / 400
  tran $&tmax $&tstop 0 $&tmax

  let rate = slope / 1e6
  echo "slope{$&n}_v_per_us = $&rate"

  * trig and targ, because meas keeps only seven digits of an absolute crossing time
  * and the slowest ramp crosses at 442 us; a failed measure leaves lag at tstop
  let vid = v(inp) - v(inn)
  let vod = v(outp) - v(outn)
  let lag = tstop
  meas tran lag trig vid val=0 rise=1 targ vod val=0 rise=1
  if lag < tstop
    let delay = lag * 1e9
    echo "delay{$&n}_ns = $&delay"
  end

  let k = k + 1
end
.endc
.end
