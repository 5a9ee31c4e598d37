* behavioural stand-in for zcd_bias: each bit above half supply adds its weight
* of standin_unit into BIAS, on top of standin_leak at every code; BIAS returns
* to VSS through a resistor, and IREF through one to VDD. Each bit below half
* supply takes standin_bits from VDD out through its own pin.
.subckt zcd_bias VDD VSS IREF B0 B1 B2 B3 B4 B5 BIAS
Bout VDD BIAS i = {standin_leak} + {standin_unit} * (
+ {standin_w0} * u(v(B0, VSS) - v(VDD, VSS) / 2) + {standin_w1} * u(v(B1, VSS) - v(VDD, VSS) / 2)
+ + {standin_w2} * u(v(B2, VSS) - v(VDD, VSS) / 2) + {standin_w3} * u(v(B3, VSS) - v(VDD, VSS) / 2)
+ + {standin_w4} * u(v(B4, VSS) - v(VDD, VSS) / 2) + {standin_w5} * u(v(B5, VSS) - v(VDD, VSS) / 2))
Bbit0 VDD B0 i = {standin_bits} * u(v(VDD, VSS) / 2 - v(B0, VSS))
Bbit1 VDD B1 i = {standin_bits} * u(v(VDD, VSS) / 2 - v(B1, VSS))
Bbit2 VDD B2 i = {standin_bits} * u(v(VDD, VSS) / 2 - v(B2, VSS))
Bbit3 VDD B3 i = {standin_bits} * u(v(VDD, VSS) / 2 - v(B3, VSS))
Bbit4 VDD B4 i = {standin_bits} * u(v(VDD, VSS) / 2 - v(B4, VSS))
Bbit5 VDD B5 i = {standin_bits} * u(v(VDD, VSS) / 2 - v(B5, VSS))
Rload BIAS VSS 100k
Rref VDD IREF 1meg
.ends
