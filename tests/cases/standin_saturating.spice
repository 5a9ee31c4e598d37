* saturating stand-in for zcd_stage1: pair current standin_isat tanh(standin_gm vid / standin_isat)
* into standin_rout on each side, differential output clamped at plus or minus standin_vsw
.subckt zcd_stage1 VDD VSS INP INN OUTP OUTN VCM BIAS
Bplus VCM OUTP i = {standin_isat / 2} * tanh({standin_gm / standin_isat} * v(INP, INN))
Bminus OUTN VCM i = {standin_isat / 2} * tanh({standin_gm / standin_isat} * v(INP, INN))
Rplus OUTP VCM {standin_rout}
Rminus OUTN VCM {standin_rout}

* 10 mS beyond the clamp, so that the overshoot stays under 0.1 mV
Bclampplus OUTP VCM i = 10m * (max(v(OUTP, VCM) - {standin_vsw / 2}, 0) + min(v(OUTP, VCM) + {standin_vsw / 2}, 0))
Bclampminus OUTN VCM i = 10m * (max(v(OUTN, VCM) - {standin_vsw / 2}, 0) + min(v(OUTN, VCM) + {standin_vsw / 2}, 0))
.ends
