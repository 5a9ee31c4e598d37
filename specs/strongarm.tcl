block strongarm
supply_v {nominal 1.0 low 0.95 high 1.05}
temp_c {min -40 max 85}
vcm_v 0.7
input_mv 1
clock_mhz 10
decision_time_ns 10
offset_sigma_mv 8
current_ua 5
area_um2 1000
load_ff 5
