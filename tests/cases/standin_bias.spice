* behavioural stand-in for zcd_bias: each bit above half supply adds its weight
* of standin_unit into BIAS, on top of standin_leak at every code; BIAS returns
* to VSS through a resistor, and IREF through one to VDD
.subckt zcd_bias VDD VSS IREF B0 B1 B2 B3 B4 B5 BIAS
Bout VDD BIAS i = {standin_leak} + {standin_unit} * (
+ {standin_w0} * u(v(B0, VSS) - v(VDD, VSS) / 2) + {standin_w1} * u(v(B1, VSS) - v(VDD, VSS) / 2)
+ + {standin_w2} * u(v(B2, VSS) - v(VDD, VSS) / 2) + {standin_w3} * u(v(B3, VSS) - v(VDD, VSS) / 2)
+ + {standin_w4} * u(v(B4, VSS) - v(VDD, VSS) / 2) + {standin_w5} * u(v(B5, VSS) - v(VDD, VSS) / 2))
Rload BIAS VSS 100k
Rref VDD IREF 1meg
.ends
