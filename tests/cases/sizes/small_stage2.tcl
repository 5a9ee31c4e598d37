# test sizes: a small stage 2 (pair 1 x 0.5 um, two fingers, a tail of four 1 x 2 um fingers)
zcd_stage2 {
    pair       {model nfet_01v8_lvt w_um 1 l_um 0.5 fingers 2}
    tail       {model nfet_01v8_lvt w_um 1 l_um 2 fingers 4}
    load       {model pfet_01v8_lvt w_um 1 l_um 1.5 fingers 4}
    cmfb_load  {model pfet_01v8_lvt w_um 1 l_um 1.5 fingers 1}
    cmfb_sense {model nfet_01v8_lvt w_um 1 l_um 0.5 fingers 1}
    cmfb_ref   {model nfet_01v8_lvt w_um 1 l_um 0.5 fingers 2}
    cmfb_tail  {model nfet_01v8_lvt w_um 1 l_um 2 fingers 1}
    cmfb_comp  {model cap_mim_m3_2 w_um 9.4 l_um 7.9 fingers 1}
}
