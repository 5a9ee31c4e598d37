* behavioural stand-in for zcd_latch whose hold fails on a starved bias line:
* as standin_latch.spice, and OUT also rises while BIAS is under standin_starved,
* as a latch does whose leakage outruns the line's current
.subckt zcd_latch VDD VSS INP INN RST OUT BIAS
Bdecide decide VSS v = v(VDD, VSS) * (1 - u(v(RST, VSS) - v(VDD, VSS) / 2))
+ * max(0.5 * (1 + tanh((v(INP, INN) - {standin_trip}) / 1m)), u({standin_starved} - v(BIAS, VSS)))
Rout decide OUT {standin_r}
.ends
