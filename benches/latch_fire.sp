zcd latch, delay from the input crossing to OUT at the ends of the slope range that stage 3 delivers

Vdd vdd 0 {vdd}
Vcm vcm 0 0.65
Iref vdd bias 252n
Xdiode bias bias 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 mult=1 m=1

* stage 1 stands in for stages 2 and 3, which are not sized yet, and sets the
* slope range at this corner: its gain cubed for the slow end, its slew for the fast
Vsid sid 0 dc 0 pulse(-0.15 0.15 10n 1n 1n 1u 2u)
Esp sp vcm sid 0 0.5
Esn sn vcm sid 0 -0.5
Cs1p s1p 0 5f
Cs1n s1n 0 5f
Xstage vdd 0 sp sn s1p s1n vcm bias zcd_stage1

* the latch's ramp starts at stage 3's clamp and holds at the other
.param points=2
.csparam points={points}
* ends of the slope range in V/s, each taken from stage 1 where it is 0
.param slowest=0
.param fastest=0
.csparam slowest={slowest}
.csparam fastest={fastest}
* the level the ramp starts from in V, stage 1's clamp where it is 0
.param start=0
.csparam start={start}
.param vstart=0.5
.param slope=1e6
.param tstart=400n
Vid id 0 pwl(0 {-vstart} {tstart} {-vstart} {tstart + 2*vstart/slope} {vstart})
Einp inp vcm id 0 0.5
Einn inn vcm id 0 -0.5
Vrst rst 0 pwl(0 {vdd} 100n {vdd} 101n 0)
Cout out 0 5f

Xdut vdd 0 inp inn rst out bias zcd_latch

.control
set num_threads=1

* stage gain and clamp from a dc transfer
dc Vsid -0.16 0.16 1m
let vod = v(s1p) - v(s1n)
meas dc vodlow find vod at=-1m
meas dc vodhigh find vod at=1m
meas dc vodtop find vod at=0.15
meas dc vodbottom find vod at=-0.15
let av = (vodhigh - vodlow) / 2m
let vsw = (vodtop - vodbottom) / 2
let vsupply = v(vdd)[0]
set av = $&av
set vsw = $&vsw
set vsupply = $&vsupply

* slew between 20 and 80 % of the swing after a step across the whole input range
tran 0.1n 300n
let vod = v(s1p) - v(s1n)
let low = -0.6 * $vsw
let high = 0.6 * $vsw
meas tran tlow when vod=low rise=1
meas tran thigh when vod=high rise=1
let slew = (high - low) / (thigh - tlow)
set slew = $&slew

* the request's slowest slope through three stages, and the slew of the last
setplot const
let least = 339.3 * $av^3
if slowest > 0
  let least = slowest
end
let greatest = $slew
if fastest > 0
  let greatest = fastest
end
let gain_db = 60 * log10($av)
echo "chain_gain_db = $&gain_db"
let from = $vsw
if start > 0
  let from = start
end
set from = $&from
alterparam vstart = $from

let k = 0
while k < points
  let n = k + 1
  let slope = least * (greatest / least)^(k / (points - 1))
  alterparam slope = $&slope
  reset
  let tcross = 400e-9 + $from / slope
  let tstop = tcross + 1e-6
  tran 0.5n $&tstop 0 0.5n

  let rate = slope / 1e6
  echo "slope{$&n}_v_per_us = $&rate"

  * OUT must stay low up to the crossing and end at the rail
  let half = $vsupply / 2
  meas tran early max v(out) from=200n to=$&tcross
  let tend = tstop - 2e-9
  meas tran final find v(out) at=$&tend
  let early_frac = early / $vsupply
  let end_frac = final / $vsupply
  echo "early{$&n}_frac = $&early_frac"
  echo "end{$&n}_frac = $&end_frac"

  let lag = tstop
  meas tran lag trig v(id) val=0 rise=1 targ v(out) val=$&half rise=1
  if lag < tstop
    let delay = lag * 1e9
    echo "delay{$&n}_ns = $&delay"
  end

  setplot const
  let k = k + 1
end
.endc
.end
