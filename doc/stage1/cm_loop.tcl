# Stage 1's common-mode loop at balance, broken at the sense gates, at the
# seven sign-off corners and at fs and ff at 85 C at 0.95 and 1.05 V, on the
# benches' ideal bias line with 5 fF on each output (tests/cases/zcd/cm_loop.sp).
#
#   tclsh doc/stage1/cm_loop.tcl NETLIST
#
# NETLIST is stage 1's schematic netlist (build/netlist/zcd_stage1.spice
# after make views) or signoff's extracted one
# (build/signoff/zcd/netlists/zcd_stage1.spice after signoff run), its sense
# gates broken out by ::bitsiz::zcd::broken_sense.
lappend auto_path [file join [file dirname [info script]] .. .. lib]
package require bitsiz

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/stage1/cm_loop.tcl NETLIST"
    exit 2
}
set root [file normalize [file join [file dirname [info script]] .. ..]]
proc text_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

if {[catch {::bitsiz::zcd::broken_sense [text_of [lindex $argv 0]]} broken]} {
    puts stderr "[lindex $argv 0]: $broken"
    exit 1
}
set folder [file join $root build runs cm_loop]
file mkdir $folder
set stage [file join $folder broken.spice]
set channel [open $stage w]
puts $channel $broken
close $channel

set bench [text_of [file join $root tests cases zcd cm_loop.sp]]
set corners {
    tt {process tt temp 27 vdd 1.0} slow_cold {process ss temp -40 vdd 0.95}
    slow_hot {process ss temp 85 vdd 0.95} fast_cold {process ff temp -40 vdd 1.05}
    fast_hot {process ff temp 85 vdd 1.05} slow_fast {process fs temp 27 vdd 1.0}
    fast_slow {process sf temp 27 vdd 1.0} {fs 85 C 0.95 V} {process fs temp 85 vdd 0.95}
    {fs 85 C 1.05 V} {process fs temp 85 vdd 1.05} {ff 85 C 0.95 V} {process ff temp 85 vdd 0.95}
}
set jobs {}
dict for {name corner} $corners {
    lappend jobs [list [file join $folder [string map {" " _} $name]] \
        [::bitsiz::ngspice::deck $bench -corner $corner -include [list $stage]]]
}
puts [format "%-16s %10s %14s %12s" corner "gain dB" "crossover MHz" "margin deg"]
foreach name [dict keys $corners] result [::bitsiz::ngspice::run_all $jobs] {
    set figures [::bitsiz::ngspice::require $result {dc_db crossover_hz margin_deg} "cm_loop at $name"]
    puts [format "%-16s %10.2f %14.2f %12.1f" $name [dict get $figures dc_db] \
        [expr {[dict get $figures crossover_hz] / 1e6}] [dict get $figures margin_deg]]
}
