* behavioural stand-in for zcd_latch, without memory: OUT follows INP - INN past
* standin_trip through standin_r on the bench's load, forced low while RST is high
* when standin_obeys is 1. It draws standin_track with OUT low and standin_fired
* with OUT high, plus standin_peak at the crossing, falling off over 5 mV.
.subckt zcd_latch VDD VSS INP INN RST OUT BIAS
Bdecide decide VSS v = v(VDD, VSS) * (1 - {standin_obeys} * u(v(RST, VSS) - v(VDD, VSS) / 2))
+ * 0.5 * (1 + tanh((v(INP, INN) - {standin_trip}) / 1m))
Rout decide OUT {standin_r}
Bsupply VDD VSS i = {standin_track} + ({standin_fired} - {standin_track}) * v(OUT, VSS) / v(VDD, VSS)
+ + {standin_peak} * exp(-(v(INP, INN) / 5m)^2)
.ends
