# stage 1 as drawn at commit 7c899fb and its stage_ac bandwidth after extraction in
# signoff run signoff/zcd.toml at that commit (bw_mhz of each corner's run.log)
sizes {
    pair         {model nfet_01v8_lvt w_um 5 l_um 0.15 fingers 6}
    tail         {model nfet_01v8_lvt w_um 1 l_um 2 fingers 4}
    load         {model pfet_01v8_lvt w_um 1 l_um 1 fingers 4}
    cmfb_load    {model pfet_01v8_lvt w_um 1 l_um 1 fingers 1}
    cmfb_sense   {model nfet_01v8_lvt w_um 1 l_um 0.5 fingers 1}
    cmfb_ref     {model nfet_01v8_lvt w_um 1 l_um 0.5 fingers 2}
    cmfb_tail    {model nfet_01v8_lvt w_um 1 l_um 2 fingers 1}
}
bw_mhz {tt 4.569 slow_cold 4.448 slow_hot 3.710 fast_cold 6.180 fast_hot 5.085 slow_fast 4.060 fast_slow 5.222}
