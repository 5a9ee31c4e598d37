# stage 1 as drawn by layout/zcd_stage1.tcl of commit e50a428 from these sizes, and its
# stage_ac bandwidth after extraction in signoff run signoff/zcd.toml on that drawing
# (bw_mhz of each corner's run.log)
sizes {
    pair         {model nfet_01v8_lvt w_um 5 l_um 0.15 fingers 4}
    tail         {model nfet_01v8_lvt w_um 1 l_um 2 fingers 4}
    load         {model pfet_01v8_lvt w_um 1 l_um 4 fingers 4}
    cmfb_load    {model pfet_01v8_lvt w_um 1 l_um 4 fingers 1}
    cmfb_sense   {model nfet_01v8_lvt w_um 1 l_um 0.5 fingers 1}
    cmfb_ref     {model nfet_01v8_lvt w_um 1 l_um 0.5 fingers 2}
    cmfb_tail    {model nfet_01v8_lvt w_um 1 l_um 2 fingers 1}
    cmfb_comp    {model cap_mim_m3_2 w_um 9.4 l_um 7.9 fingers 1}
}
bw_mhz {tt 4.551 slow_cold 4.332 slow_hot 3.621 fast_cold 6.286 fast_hot 5.155 slow_fast 4.140 fast_slow 5.058}
