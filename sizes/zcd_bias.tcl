# designed sizes of the bias DAC, doc/bias.rst
zcd_bias {
    reference  {model pfet_01v8_lvt w_um 1 l_um 4 fingers 25}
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
    diode      {model nfet_01v8_lvt w_um 1 l_um 2 fingers 1}
}
