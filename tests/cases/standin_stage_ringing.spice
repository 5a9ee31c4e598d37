* linear stand-in for zcd_stage1 whose outputs ring about a centre: the
* centre, and so the output common mode, swings standin_ring peak at
* standin_ring_f while the input difference stands beyond standin_onset in
* either sense, until standin_ring_stop; standin_dring rings the two outputs
* against each other at the same frequency, which leaves the common mode still
.subckt zcd_stage1 VDD VSS INP INN OUTP OUTN VCM BIAS
Bpast past VSS v = (abs(v(INP, INN)) > {standin_onset} ? 1 : 0) * (time < {standin_ring_stop} ? 1 : 0)
Bcentre centre VSS v = v(VCM, VSS) + {standin_ring} * sin(6.283185307 * {standin_ring_f} * time) * v(past, VSS)
Bdiff split VSS v = {standin_dring} * sin(6.283185307 * {standin_ring_f} * time) * v(past, VSS)
Eplus mid_p centre split VSS 1
Eminus mid_n centre split VSS -1
Gplus mid_p OUTP INP INN {standin_gm / 2}
Gminus OUTN mid_n INP INN {standin_gm / 2}
Rplus OUTP mid_p {standin_rout}
Rminus OUTN mid_n {standin_rout}
Cplus OUTP VSS {standin_cself}
Cminus OUTN VSS {standin_cself}
Rbias BIAS VSS 1g
.ends
