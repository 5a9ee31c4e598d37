# two corners in the layout bitsiz fit latch writes, with round figures
kind {bitsiz latch fit 1}
points 3
corners {
    {process tt temp 27 vdd 1.0 chain_gain_db 73.7 slopes {1e6 4e6 16e6} delays {100e-9 80e-9 70e-9} idd_ua 0.12}
    {process ss temp -40 vdd 0.95 chain_gain_db 78.0 slopes {2e6 8e6 32e6} delays {110e-9 105e-9 101e-9} idd_ua 0.11}
}
