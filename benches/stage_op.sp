zcd stage 1 schematic, operating point of every device

* the device names are the schematic netlist's, so this bench runs on the
* schematic only and is not one of signoff's
Vdd vdd 0 {vdd}
Vcm vcm 0 0.65
Iref vdd bias 252n
Xdiode bias bias 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 mult=1 m=1
Vinp inp 0 0.65
Vinn inn 0 0.65
Cloadp outp 0 5f
Cloadn outn 0 5f
Xdut vdd 0 inp inn outp outn vcm bias zcd_stage1

.control
op
let pair_id = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let pair_gm = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let pair_gds = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gds]
let pair_vgs = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs]
let pair_vds = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]
let pair_vbs = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vbs]
let pair_cdd = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[cdd]
let pair_cgg = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg]
print pair_id pair_gm pair_gds pair_vgs pair_vds pair_vbs pair_cdd pair_cgg
let tail_id = @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[id]
let tail_gm = @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[gm]
let tail_gds = @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[gds]
let tail_vgs = @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[vgs]
let tail_vds = @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[vds]
let tail_vbs = @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[vbs]
let tail_cdd = @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[cdd]
let tail_cgg = @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[cgg]
print tail_id tail_gm tail_gds tail_vgs tail_vds tail_vbs tail_cdd tail_cgg
let load_id = @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
let load_gm = @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[gm]
let load_gds = @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[gds]
let load_vgs = @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[vgs]
let load_vds = @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]
let load_vbs = @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[vbs]
let load_cdd = @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[cdd]
let load_cgg = @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[cgg]
print load_id load_gm load_gds load_vgs load_vds load_vbs load_cdd load_cgg
let cmfb_load_id = @m.xdut.xm6.msky130_fd_pr__pfet_01v8_lvt[id]
let cmfb_load_gm = @m.xdut.xm6.msky130_fd_pr__pfet_01v8_lvt[gm]
let cmfb_load_gds = @m.xdut.xm6.msky130_fd_pr__pfet_01v8_lvt[gds]
let cmfb_load_vgs = @m.xdut.xm6.msky130_fd_pr__pfet_01v8_lvt[vgs]
let cmfb_load_vds = @m.xdut.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]
let cmfb_load_vbs = @m.xdut.xm6.msky130_fd_pr__pfet_01v8_lvt[vbs]
let cmfb_load_cdd = @m.xdut.xm6.msky130_fd_pr__pfet_01v8_lvt[cdd]
let cmfb_load_cgg = @m.xdut.xm6.msky130_fd_pr__pfet_01v8_lvt[cgg]
print cmfb_load_id cmfb_load_gm cmfb_load_gds cmfb_load_vgs cmfb_load_vds cmfb_load_vbs cmfb_load_cdd cmfb_load_cgg
let cmfb_sense_id = @m.xdut.xm7.msky130_fd_pr__nfet_01v8_lvt[id]
let cmfb_sense_gm = @m.xdut.xm7.msky130_fd_pr__nfet_01v8_lvt[gm]
let cmfb_sense_gds = @m.xdut.xm7.msky130_fd_pr__nfet_01v8_lvt[gds]
let cmfb_sense_vgs = @m.xdut.xm7.msky130_fd_pr__nfet_01v8_lvt[vgs]
let cmfb_sense_vds = @m.xdut.xm7.msky130_fd_pr__nfet_01v8_lvt[vds]
let cmfb_sense_vbs = @m.xdut.xm7.msky130_fd_pr__nfet_01v8_lvt[vbs]
let cmfb_sense_cdd = @m.xdut.xm7.msky130_fd_pr__nfet_01v8_lvt[cdd]
let cmfb_sense_cgg = @m.xdut.xm7.msky130_fd_pr__nfet_01v8_lvt[cgg]
print cmfb_sense_id cmfb_sense_gm cmfb_sense_gds cmfb_sense_vgs cmfb_sense_vds cmfb_sense_vbs cmfb_sense_cdd cmfb_sense_cgg
let cmfb_ref_id = @m.xdut.xm9.msky130_fd_pr__nfet_01v8_lvt[id]
let cmfb_ref_gm = @m.xdut.xm9.msky130_fd_pr__nfet_01v8_lvt[gm]
let cmfb_ref_gds = @m.xdut.xm9.msky130_fd_pr__nfet_01v8_lvt[gds]
let cmfb_ref_vgs = @m.xdut.xm9.msky130_fd_pr__nfet_01v8_lvt[vgs]
let cmfb_ref_vds = @m.xdut.xm9.msky130_fd_pr__nfet_01v8_lvt[vds]
let cmfb_ref_vbs = @m.xdut.xm9.msky130_fd_pr__nfet_01v8_lvt[vbs]
let cmfb_ref_cdd = @m.xdut.xm9.msky130_fd_pr__nfet_01v8_lvt[cdd]
let cmfb_ref_cgg = @m.xdut.xm9.msky130_fd_pr__nfet_01v8_lvt[cgg]
print cmfb_ref_id cmfb_ref_gm cmfb_ref_gds cmfb_ref_vgs cmfb_ref_vds cmfb_ref_vbs cmfb_ref_cdd cmfb_ref_cgg
let cmfb_tail_id = @m.xdut.xm10.msky130_fd_pr__nfet_01v8_lvt[id]
let cmfb_tail_gm = @m.xdut.xm10.msky130_fd_pr__nfet_01v8_lvt[gm]
let cmfb_tail_gds = @m.xdut.xm10.msky130_fd_pr__nfet_01v8_lvt[gds]
let cmfb_tail_vgs = @m.xdut.xm10.msky130_fd_pr__nfet_01v8_lvt[vgs]
let cmfb_tail_vds = @m.xdut.xm10.msky130_fd_pr__nfet_01v8_lvt[vds]
let cmfb_tail_vbs = @m.xdut.xm10.msky130_fd_pr__nfet_01v8_lvt[vbs]
let cmfb_tail_cdd = @m.xdut.xm10.msky130_fd_pr__nfet_01v8_lvt[cdd]
let cmfb_tail_cgg = @m.xdut.xm10.msky130_fd_pr__nfet_01v8_lvt[cgg]
print cmfb_tail_id cmfb_tail_gm cmfb_tail_gds cmfb_tail_vgs cmfb_tail_vds cmfb_tail_vbs cmfb_tail_cdd cmfb_tail_cgg
let diode_id = @m.xdiode.msky130_fd_pr__nfet_01v8_lvt[id]
let diode_gm = @m.xdiode.msky130_fd_pr__nfet_01v8_lvt[gm]
let diode_gds = @m.xdiode.msky130_fd_pr__nfet_01v8_lvt[gds]
let diode_vgs = @m.xdiode.msky130_fd_pr__nfet_01v8_lvt[vgs]
let diode_vds = @m.xdiode.msky130_fd_pr__nfet_01v8_lvt[vds]
let diode_vbs = @m.xdiode.msky130_fd_pr__nfet_01v8_lvt[vbs]
let diode_cdd = @m.xdiode.msky130_fd_pr__nfet_01v8_lvt[cdd]
let diode_cgg = @m.xdiode.msky130_fd_pr__nfet_01v8_lvt[cgg]
print diode_id diode_gm diode_gds diode_vgs diode_vds diode_vbs diode_cdd diode_cgg
let bias_v = v(bias)
let tail_v = v(xdut.tail)
let ctail_v = v(xdut.ctail)
let vp_v = v(xdut.vp)
let outp_v = v(outp)
let outn_v = v(outn)
print bias_v tail_v ctail_v vp_v outp_v outn_v
.endc
.end
