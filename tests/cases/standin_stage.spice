* linear stand-in for zcd_stage1: one pole, gain standin_gm x standin_rout,
* input offset standin_offset, tail node held at standin_tail
.subckt zcd_stage1 VDD VSS INP INN OUTP OUTN VCM BIAS
Voffset INP shifted {standin_offset}
Gplus VCM OUTP shifted INN {standin_gm / 2}
Gminus VCM OUTN INN shifted {standin_gm / 2}
Rplus OUTP VCM {standin_rout}
Rminus OUTN VCM {standin_rout}
Cplus OUTP VSS {standin_cself}
Cminus OUTN VSS {standin_cself}
Vtail TAIL VSS {standin_tail}
Rbias BIAS VSS 1g
.ends
