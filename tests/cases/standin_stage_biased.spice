* linear stand-in for zcd_stage1 whose transconductance follows the bias line,
* standin_gm with standin_top on BIAS, and whose output common mode rises by
* standin_rise over VCM as the line falls to zero
.subckt zcd_stage1 VDD VSS INP INN OUTP OUTN VCM BIAS
Bcentre centre VSS v = v(VCM, VSS) + {standin_rise} * (1 - v(BIAS, VSS) / {standin_top})
Bplus centre OUTP i = {standin_gm / 2 / standin_top} * v(BIAS, VSS) * v(INP, INN)
Bminus OUTN centre i = {standin_gm / 2 / standin_top} * v(BIAS, VSS) * v(INP, INN)
Rplus OUTP centre {standin_rout}
Rminus OUTN centre {standin_rout}
Cplus OUTP VSS {standin_cself}
Cminus OUTN VSS {standin_cself}
.ends
