# the ZCD request with the value of area_um2 left out
block zcd
supply_v {nominal 1.0 low 0.95 high 1.05 stretch 0.8}
temp_c {min -40 max 85}
vcm_v 0.65
slope_v_per_ms {max 33.93 min 0.3393}
dispersion_ns 60
gain_db {min 60 stretch 80}
stage_bandwidth_mhz 3.5
offset_sigma_mv 8
current_ua 5
area_um2
jitter_rms_ns 5
bias {bits 6 iref_na 100}
load_ff 5
