# fixed copy of the zcd sizes; zcd_stage1 is matched by ../zcd_stage1.spice
zcd_stage1 {
    pair       {model nfet_01v8_lvt w_um 5 l_um 0.18 fingers 4}
    tail       {model nfet_01v8_lvt w_um 1 l_um 1 fingers 4}
    load       {model pfet_01v8_lvt w_um 1 l_um 1.5 fingers 4}
    cmfb_load  {model pfet_01v8_lvt w_um 1 l_um 1.5 fingers 1}
    cmfb_sense {model nfet_01v8_lvt w_um 1 l_um 0.5 fingers 1}
    cmfb_ref   {model nfet_01v8_lvt w_um 1 l_um 0.5 fingers 2}
    cmfb_tail  {model nfet_01v8_lvt w_um 1 l_um 1 fingers 1}
    cmfb_comp  {model cap_mim_m3_2 w_um 9.4 l_um 7.9 fingers 1}
}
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
zcd_bias {
    reference  {model pfet_01v8_lvt w_um 1 l_um 4 fingers 10}
    branch0    {model pfet_01v8_lvt w_um 1 l_um 4 fingers 1}
    branch1    {model pfet_01v8_lvt w_um 1 l_um 4 fingers 2}
    branch2    {model pfet_01v8_lvt w_um 1 l_um 4 fingers 4}
    branch3    {model pfet_01v8_lvt w_um 1 l_um 4 fingers 8}
    branch4    {model pfet_01v8_lvt w_um 1 l_um 4 fingers 16}
    branch5    {model pfet_01v8_lvt w_um 1 l_um 4 fingers 32}
    switch0    {model pfet_01v8_lvt w_um 1 l_um 1 fingers 1}
    switch1    {model pfet_01v8_lvt w_um 1 l_um 1 fingers 1}
    switch2    {model pfet_01v8_lvt w_um 1 l_um 1 fingers 1}
    switch3    {model pfet_01v8_lvt w_um 1 l_um 1 fingers 1}
    switch4    {model pfet_01v8_lvt w_um 1 l_um 1 fingers 2}
    switch5    {model pfet_01v8_lvt w_um 1 l_um 1 fingers 4}
    shunt      {model nfet_01v8 w_um 1 l_um 0.5 fingers 1}
    inverter_p {model pfet_01v8 w_um 1 l_um 0.5 fingers 1}
    inverter_n {model nfet_01v8 w_um 1 l_um 0.5 fingers 1}
    diode      {model nfet_01v8_lvt w_um 1 l_um 1 fingers 2}
}
