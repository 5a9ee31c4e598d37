zcd bias current DAC, current into its diode at every code

* the diode is the only path from the cell to VSS but the inverters' leakage,
* so the current in Vss is the current into the diode
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref iref 0 100n

* the code as a voltage, each bit a logic level from it
Vcode code 0 0
Bb0 b0 0 v = {vdd} * (v(code) / 2 - floor(v(code) / 2) > 0.49)
Bb1 b1 0 v = {vdd} * (v(code) / 4 - floor(v(code) / 4) > 0.49)
Bb2 b2 0 v = {vdd} * (v(code) / 8 - floor(v(code) / 8) > 0.49)
Bb3 b3 0 v = {vdd} * (v(code) / 16 - floor(v(code) / 16) > 0.49)
Bb4 b4 0 v = {vdd} * (v(code) / 32 - floor(v(code) / 32) > 0.49)
Bb5 b5 0 v = {vdd} * (v(code) / 64 - floor(v(code) / 64) > 0.49)

Xdut vdd vss iref b0 b1 b2 b3 b4 b5 bias zcd_bias

.control
dc vcode 0 63 1
let idiode = i(vss) * 1e9
let isupply = -i(vdd) * 1e9

let k = 0
while k < 64
  let value = idiode[k]
  set index = "$&k"
  echo code{$index}_na = $&value
  let k = k + 1
end

* the step from code k to k + 1 sits at index k
let steps = idiode[1,63] - idiode[0,62]
let lsb_na = (idiode[63] - idiode[0]) / 63
let least = vecmin(steps)
let step_min_code = 0
let k = 62
while k >= 0
  if steps[k] = least
    let step_min_code = k
  end
  let k = k - 1
end
let zero_na = idiode[0]
let top_na = idiode[63]
let idd_zero_na = isupply[0]
let idd_top_na = isupply[63]

* what the off branches leak returns through the shunts to the bit lines
let bits = i(bb0) + i(bb1) + i(bb2) + i(bb3) + i(bb4) + i(bb5)
let bits_zero_na = bits[0] * 1e9
print lsb_na zero_na top_na idd_zero_na idd_top_na bits_zero_na step_min_code

* in units of the mean step, only where the codes span a rising range
if lsb_na > 0
  let step_min_lsb = least / lsb_na
  let carry_lsb = steps[31] / lsb_na
  let zero_lsb = zero_na / lsb_na
  print step_min_lsb carry_lsb zero_lsb
end
.endc
.end
