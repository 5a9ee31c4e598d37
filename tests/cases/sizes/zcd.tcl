# fixed copy of the zcd sizes; zcd_stage1 is matched by ../zcd_stage1.spice
zcd_stage1 {
    pair       {model nfet_01v8_lvt w_um 5 l_um 0.18 fingers 4}
    tail       {model nfet_01v8_lvt w_um 1 l_um 1 fingers 4}
    load       {model pfet_01v8_lvt w_um 1 l_um 1.5 fingers 4}
    cmfb_load  {model pfet_01v8_lvt w_um 1 l_um 1.5 fingers 1}
    cmfb_sense {model nfet_01v8_lvt w_um 1 l_um 0.5 fingers 1}
    cmfb_ref   {model nfet_01v8_lvt w_um 1 l_um 0.5 fingers 2}
    cmfb_tail  {model nfet_01v8_lvt w_um 1 l_um 1 fingers 1}
}
zcd_latch {
    pair         {model nfet_01v8_lvt w_um 1 l_um 0.5 fingers 1}
    mirror       {model pfet_01v8_lvt w_um 1 l_um 2 fingers 2}
    tail         {model nfet_01v8_lvt w_um 1 l_um 1 fingers 1}
    enable       {model nfet_01v8_lvt w_um 1 l_um 0.15 fingers 1}
    sense_switch {model pfet_01v8_lvt w_um 1 l_um 1 fingers 1}
    sense        {model pfet_01v8_lvt w_um 1 l_um 2 fingers 1}
    limit        {model nfet_01v8_lvt w_um 1 l_um 1 fingers 1}
    hold         {model pfet_01v8_lvt w_um 1 l_um 2 fingers 1}
    clear        {model nfet_01v8_lvt w_um 1 l_um 0.15 fingers 1}
    logic_p      {model pfet_01v8_lvt w_um 1 l_um 1 fingers 1}
    logic_n      {model nfet_01v8_lvt w_um 1 l_um 0.15 fingers 1}
}
