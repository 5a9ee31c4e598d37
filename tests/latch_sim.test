package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require bitsiz

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bitsiz-latch-sim-[pid]]
file delete -force $scratch
file mkdir $scratch

# the fit that make fits writes before the tests; without it every case fails
set fit [::bitsiz::latch::read]
set netlists [lmap cell {zcd_stage1 zcd_latch} {file join $root build netlist $cell.spice}]

# A fresh fire run at four slopes puts its second a third of the way along the range in log
# slope, between the fit's second and third points, so the fit interpolates there.
proc fresh {process temp vdd} {
    global netlists scratch
    set corner [dict create process $process temp $temp vdd $vdd]
    set deck [::bitsiz::latch::fire_deck $corner $netlists 4]
    set run [::bitsiz::ngspice::run [file join $scratch fire_${process}_$temp] $deck]
    ::bitsiz::ngspice::require $run {slope1_v_per_us slope2_v_per_us slope4_v_per_us delay2_ns} \
        "latch_fire at $process $temp C"
}

proc against_fit {process temp vdd} {
    global fit
    set figures [fresh $process $temp $vdd]
    lassign [::bitsiz::latch::range $fit $process $temp] least greatest
    set slope [expr {[dict get $figures slope2_v_per_us] * 1e6}]
    set fitted [expr {[::bitsiz::latch::delay $fit $process $temp $slope] * 1e9}]
    set simulated [dict get $figures delay2_ns]
    puts [format "latch fit at %s %s C, %.3f V/us: fitted %.2f ns, run %.2f ns, ratio %.4f" \
        $process $temp [expr {$slope / 1e6}] $fitted $simulated [expr {$fitted / $simulated}]]
    list [expr {abs([dict get $figures slope1_v_per_us] * 1e6 / $least - 1) < 1e-3}] \
        [expr {abs([dict get $figures slope4_v_per_us] * 1e6 / $greatest - 1) < 1e-3}] \
        [expr {abs($fitted / $simulated - 1) < 0.03}]
}

test latch_sim-1.1 {tt: the fitted delay between fitted slopes agrees with a fresh run within 3 %} -body {
    against_fit tt 27 1.0
} -result {1 1 1}

test latch_sim-1.2 {ss, -40 C: the slow-cold delay is finite and within 3 % of its fit} -body {
    against_fit ss -40 0.95
} -result {1 1 1}

test latch_sim-1.3 {ff, 85 C: the widest range agrees with its fit within 3 %} -body {
    against_fit ff 85 1.05
} -result {1 1 1}

test latch_sim-2.1 {every table corner's range starts at the request's slowest slope times its chain gain} -body {
    set off {}
    foreach corner [dict get $fit corners] {
        set expected [expr {339.3 * 10 ** ([dict get $corner chain_gain_db] / 20)}]
        if {abs([lindex [dict get $corner slopes] 0] / $expected - 1) > 1e-3} {
            lappend off [dict get $corner process] [dict get $corner temp]
        }
    }
    set off
} -result {}

file delete -force $scratch
cleanupTests
