# test fixture in the layout of build/tables/mismatch.tcl, with round made-up figures
kind {bitsiz mismatch 1}
kit sky130A
process tt
temp 27
seed 1
count 300
w_um 1
vds 0.6
overdrive 0.3
devices {
    nfet_01v8_lvt {
        0.15 {avt_mv_um 7.8 avt_se 0.32 abeta_pct_um 0.3 abeta_se 0.012 sigma_vt_mv 14.2 vt_mv 622 correlation 0.98}
        0.18 {avt_mv_um 7.7 avt_se 0.31 abeta_pct_um 0.35 abeta_se 0.014 sigma_vt_mv 12.8 vt_mv 590 correlation 0.99}
        0.25 {avt_mv_um 7.6 avt_se 0.31 abeta_pct_um 0.28 abeta_se 0.011 sigma_vt_mv 10.7 vt_mv 584 correlation 0.98}
        0.5 {avt_mv_um 7.2 avt_se 0.3 abeta_pct_um 0.1 abeta_se 0.004 sigma_vt_mv 7.2 vt_mv 531 correlation 0.86}
        1 {avt_mv_um 7.3 avt_se 0.3 abeta_pct_um 0.05 abeta_se 0.002 sigma_vt_mv 5.2 vt_mv 494 correlation -0.29}
        1.5 {avt_mv_um 7.4 avt_se 0.3 abeta_pct_um 0.1 abeta_se 0.004 sigma_vt_mv 4.3 vt_mv 476 correlation -0.91}
        2 {avt_mv_um 8 avt_se 0.33 abeta_pct_um 0.13 abeta_se 0.005 sigma_vt_mv 4 vt_mv 466 correlation -0.95}
    }
    pfet_01v8_lvt {
        0.35 {avt_mv_um 15.5 avt_se 0.63 abeta_pct_um 2.25 abeta_se 0.092 sigma_vt_mv 18.5 vt_mv 283 correlation 0.999}
        0.5 {avt_mv_um 15.3 avt_se 0.63 abeta_pct_um 2.27 abeta_se 0.093 sigma_vt_mv 15.3 vt_mv 335 correlation 0.999}
        1 {avt_mv_um 15.1 avt_se 0.62 abeta_pct_um 2.17 abeta_se 0.089 sigma_vt_mv 10.7 vt_mv 381 correlation 0.999}
        1.5 {avt_mv_um 15.6 avt_se 0.64 abeta_pct_um 2.24 abeta_se 0.092 sigma_vt_mv 9 vt_mv 383 correlation 0.999}
        2 {avt_mv_um 16.1 avt_se 0.66 abeta_pct_um 2.28 abeta_se 0.093 sigma_vt_mv 8 vt_mv 411 correlation 0.999}
        4 {avt_mv_um 15.4 avt_se 0.63 abeta_pct_um 2.2 abeta_se 0.09 sigma_vt_mv 5.4 vt_mv 409 correlation 0.999}
    }
}
