# designed sizes of the latch, doc/latch.rst
zcd_latch {
    pair         {model nfet_01v8_lvt w_um 1 l_um 0.5 fingers 1}
    mirror       {model pfet_01v8_lvt w_um 1 l_um 2 fingers 2}
    tail         {model nfet_01v8_lvt w_um 1 l_um 1 fingers 1}
    enable       {model nfet_01v8_lvt w_um 1 l_um 0.15 fingers 1}
    sense_switch {model pfet_01v8_lvt w_um 1 l_um 1 fingers 1}
    sense        {model pfet_01v8_lvt w_um 1 l_um 2 fingers 1}
    limit        {model nfet_01v8_lvt w_um 1 l_um 1 fingers 1}
    hold         {model pfet_01v8 w_um 1 l_um 2 fingers 1}
    clear        {model nfet_01v8_lvt w_um 1 l_um 0.15 fingers 1}
    logic_p      {model pfet_01v8_lvt w_um 1 l_um 1 fingers 1}
    logic_n      {model nfet_01v8_lvt w_um 1 l_um 0.15 fingers 1}
    replica      {model pfet_01v8_lvt w_um 1 l_um 2 fingers 1}
    replica_diode {model nfet_01v8_lvt w_um 1 l_um 1 fingers 1}
    set_sink     {model nfet_01v8_lvt w_um 1 l_um 1 fingers 2}
    tail_sink    {model nfet_01v8_lvt w_um 5 l_um 1 fingers 1}
}
