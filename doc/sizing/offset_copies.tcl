# writes a deck (arguments COUNT SEED DECK) of COUNT copies of stage 1's schematic netlist on one
# bias line and one input, each copy with its own mismatch draw, and one offset printed a copy
lassign $argv count seed deck
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set models [file join $env(PDK_ROOT) sky130A libs.tech combined]
set lines [list "zcd stage 1, input-referred offset of $count copies under mismatch, seed $seed" \
    ".param MC_MM_SWITCH=1" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
    ".param process_mc_factor=1" ".param mismatch_factor=1"]
foreach file {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet} {
    lappend lines ".include [file join $models continuous $file.spice]"
}
lappend lines ".include [file join $models corners tt.spice]" \
    ".option seed=$seed" ".temp 27" ".include [file join $root build netlist zcd_stage1.spice]" \
    "Vdd vdd 0 1.0" "Vcm vcm 0 0.65" "Iref vdd bias 630n" \
    "Xdiode bias bias 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=2 m=2" \
    "Vid id 0 0" "Einp inp vcm id 0 0.5" "Einn inn vcm id 0 -0.5"
for {set k 1} {$k <= $count} {incr k} {
    lappend lines "X$k vdd 0 inp inn p$k n$k vcm bias zcd_stage1"
}
lappend lines ".control" "set num_threads=1" "dc Vid -0.03 0.03 0.0005"
for {set k 1} {$k <= $count} {incr k} {
    lappend lines "meas dc vos$k when v(p$k)=v(n$k) cross=1"
}
lappend lines ".endc" ".end"
file mkdir [file dirname $deck]
set channel [open $deck w]
puts $channel [join $lines \n]
close $channel
