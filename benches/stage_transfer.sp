zcd stage 1 alone, dc transfers for the output clamp and the input range

Vdd vdd 0 {vdd}
Vcm vcm 0 0.65
Iref vdd bias 252n
Xdiode bias bias 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 mult=1 m=1

Vid id 0 0
Einp inp vcm id 0 0.5
Einn inn vcm id 0 -0.5

Cloadp outp 0 5f
Cloadn outn 0 5f

Xdut vdd 0 inp inn outp outn vcm bias zcd_stage1

* a second copy with its outputs held at vcm, so that its pair's current reads on the ammeters
Xheld vdd 0 inp inn heldp heldn vcm bias zcd_stage1
Vheldp heldp vcm 0
Vheldn heldn vcm 0

.control
set num_threads=1

let edge = 0.3
let start = -edge
dc Vid $&start $&edge 1m
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
let idiff = i(vheldp) - i(vheldn)

* the clamp is read where stage_delay's ramp starts, at plus or minus 0.15 V,
* because the output keeps rising slowly past its knee and has no flat top
meas dc vodtop find vod at=0.15
meas dc vodbottom find vod at=-0.15

* slopes at zero by a symmetric difference over the sweep's two neighbouring points
meas dc vodlow find vod at=-1m
meas dc vodhigh find vod at=1m
meas dc idifflow find idiff at=-1m
meas dc idiffhigh find idiff at=1m

* a point that fails to converge ends the sweep there, so a short sweep prints nothing
if vecmax(vid) > edge - 1u
  let vsw_mv = (vodtop - vodbottom) * 500
  let av_dc = (vodhigh - vodlow) / 2m
  let isat_na = (vecmax(idiff) - vecmin(idiff)) * 0.5e9
  let gm_us = (idiffhigh - idifflow) / 2m * 1e6
  let vlin_mv = isat_na / gm_us
  print vsw_mv
  print av_dc
  print isat_na
  print gm_us
  print vlin_mv
end
.endc
.end
