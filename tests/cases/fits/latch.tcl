# test fixture with made-up figures, all 17 evaluation corners in the layout bitsiz fit latch writes
kind {bitsiz latch fit 2}
points 5
corners {
    {process tt temp -40 vdd 1.0 chain_gain_db 76.0 slopes {339300 1e6 4e6 16e6 100e6} delays {145e-9 108e-9 86e-9 82e-9 84e-9} idd_ua 0.112 cin_inp_f 10.4e-15 cin_inn_f 2.2e-15}
    {process tt temp 27 vdd 1.0 chain_gain_db 73.7 slopes {339300 1e6 4e6 16e6 100e6} delays {150e-9 110e-9 90e-9 80e-9 78e-9} idd_ua 0.117 cin_inp_f 9.9e-15 cin_inn_f 2.3e-15}
    {process tt temp 85 vdd 1.0 chain_gain_db 71.5 slopes {339300 1e6 4e6 16e6 100e6} delays {158e-9 114e-9 88e-9 75e-9 74e-9} idd_ua 0.123 cin_inp_f 8.8e-15 cin_inn_f 2.4e-15}
    {process ss temp -40 vdd 0.95 chain_gain_db 78.0 slopes {339300 1e6 4e6 16e6 100e6} delays {165e-9 118e-9 104e-9 102e-9 106e-9} idd_ua 0.109 cin_inp_f 11.8e-15 cin_inn_f 2.19e-15}
    {process ss temp 27 vdd 0.95 chain_gain_db 75.8 slopes {339300 1e6 4e6 16e6 100e6} delays {168e-9 121e-9 100e-9 93e-9 95e-9} idd_ua 0.113 cin_inp_f 10.9e-15 cin_inn_f 2.25e-15}
    {process ss temp 85 vdd 0.95 chain_gain_db 73.1 slopes {339300 1e6 4e6 16e6 100e6} delays {174e-9 125e-9 98e-9 86e-9 87e-9} idd_ua 0.117 cin_inp_f 9.6e-15 cin_inn_f 2.35e-15}
    {process ff temp -40 vdd 1.05 chain_gain_db 74.1 slopes {339300 1e6 4e6 16e6 100e6} delays {136e-9 99e-9 76e-9 70e-9 71e-9} idd_ua 0.116 cin_inp_f 9.5e-15 cin_inn_f 2.28e-15}
    {process ff temp 27 vdd 1.05 chain_gain_db 72.0 slopes {339300 1e6 4e6 16e6 100e6} delays {140e-9 101e-9 75e-9 67e-9 68e-9} idd_ua 0.121 cin_inp_f 9.1e-15 cin_inn_f 2.33e-15}
    {process ff temp 85 vdd 1.05 chain_gain_db 70.0 slopes {339300 1e6 4e6 16e6 100e6} delays {146e-9 104e-9 74e-9 65e-9 66e-9} idd_ua 0.137 cin_inp_f 8.3e-15 cin_inn_f 2.41e-15}
    {process sf temp -40 vdd 1.0 chain_gain_db 75.1 slopes {339300 1e6 4e6 16e6 100e6} delays {160e-9 117e-9 104e-9 101e-9 104e-9} idd_ua 0.116 cin_inp_f 10.8e-15 cin_inn_f 2.21e-15}
    {process sf temp 27 vdd 1.0 chain_gain_db 72.9 slopes {339300 1e6 4e6 16e6 100e6} delays {163e-9 119e-9 98e-9 91e-9 93e-9} idd_ua 0.119 cin_inp_f 10.1e-15 cin_inn_f 2.27e-15}
    {process sf temp 85 vdd 1.0 chain_gain_db 70.7 slopes {339300 1e6 4e6 16e6 100e6} delays {170e-9 123e-9 96e-9 85e-9 86e-9} idd_ua 0.122 cin_inp_f 9.2e-15 cin_inn_f 2.36e-15}
    {process fs temp -40 vdd 1.0 chain_gain_db 76.8 slopes {339300 1e6 4e6 16e6 100e6} delays {132e-9 96e-9 76e-9 70e-9 72e-9} idd_ua 0.110 cin_inp_f 10.2e-15 cin_inn_f 2.18e-15}
    {process fs temp 27 vdd 1.0 chain_gain_db 74.4 slopes {339300 1e6 4e6 16e6 100e6} delays {138e-9 100e-9 76e-9 68e-9 69e-9} idd_ua 0.120 cin_inp_f 9.4e-15 cin_inn_f 2.29e-15}
    {process fs temp 85 vdd 1.0 chain_gain_db 72.2 slopes {339300 1e6 4e6 16e6 100e6} delays {144e-9 103e-9 75e-9 66e-9 67e-9} idd_ua 0.155 cin_inp_f 8.5e-15 cin_inn_f 2.39e-15}
    {process ff temp 85 vdd 0.95 chain_gain_db 69.6 slopes {339300 1e6 4e6 16e6 100e6} delays {152e-9 108e-9 76e-9 66e-9 67e-9} idd_ua 0.125 cin_inp_f 8.0e-15 cin_inn_f 2.44e-15}
    {process fs temp 85 vdd 0.95 chain_gain_db 71.8 slopes {339300 1e6 4e6 16e6 100e6} delays {150e-9 107e-9 77e-9 67e-9 68e-9} idd_ua 0.141 cin_inp_f 8.2e-15 cin_inn_f 2.42e-15}
}
