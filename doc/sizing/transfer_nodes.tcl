# stage_transfer on stage 1's schematic netlist at five corners, with both
# outputs, the tail node and the load gate printed at 0.15 V of input;
# run from the project's root after make views
lappend auto_path lib
package require bitsiz

set probes {
    meas dc high find v(outp) at=0.15
    meas dc low find v(outn) at=0.15
    meas dc tail find v(xdut.tail) at=0.15
    meas dc tail_balanced find v(xdut.tail) at=0
    meas dc gate find v(xdut.vp) at=0.15
}
set bench [string map [list "if vecmax(vid)" "$probes\nif vecmax(vid)"] \
    [::bitsiz::ngspice::bench stage_transfer]]
set corners {
    tt {process tt temp 27 vdd 1.0}
    slow_cold {process ss temp -40 vdd 0.95}
    fast_hot {process ff temp 85 vdd 1.05}
    slow_fast {process fs temp 27 vdd 1.0}
    fast_slow {process sf temp 27 vdd 1.0}
}
set jobs {}
dict for {name corner} $corners {
    lappend jobs [list [file join build runs transfer_nodes $name] [::bitsiz::ngspice::deck $bench \
        -corner $corner -include [list [file join build netlist zcd_stage1.spice]]]]
}
puts [format "%-10s %8s %8s %8s %8s %8s" corner "OUTP" "OUTN" "tail" "balanced" "VSW mV"]
foreach name [dict keys $corners] result [::bitsiz::ngspice::run_all $jobs 2] {
    set figures [::bitsiz::ngspice::require $result {high low tail tail_balanced vsw_mv} $name]
    dict with figures {}
    puts [format "%-10s %8.4f %8.4f %8.4f %8.4f %8.1f" $name $high $low $tail $tail_balanced $vsw_mv]
}
