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
set least [::bitsiz::latch::least_slope]
set greatest $::bitsiz::latch::greatest_slew

proc fire {corner count slowest fastest} {
    global netlists scratch
    set deck [::bitsiz::latch::fire_deck $corner $netlists $count $slowest $fastest]
    set run [::bitsiz::ngspice::run [file join $scratch fire-[incr ::runs]] $deck]
    set names {}
    for {set n 1} {$n <= $count} {incr n} {
        lappend names slope${n}_v_per_us delay${n}_ns early${n}_frac end${n}_frac
    }
    ::bitsiz::ngspice::require $run $names "latch_fire at [::bitsiz::latch::label $corner]"
}

# A fresh run at four slopes over the fit's range puts its second a third of the
# way along in log slope, between fitted points, so the fit interpolates there.
proc against_fit {corner} {
    global fit
    lassign [::bitsiz::latch::range $fit $corner] slowest fastest
    set figures [fire $corner 4 $slowest $fastest]
    set slope [expr {[dict get $figures slope2_v_per_us] * 1e6}]
    set fitted [expr {[::bitsiz::latch::delay $fit $corner $slope] * 1e9}]
    set simulated [dict get $figures delay2_ns]
    puts [format "latch fit at %s, %.3f V/us: fitted %.2f ns, run %.2f ns, ratio %.4f" \
        [::bitsiz::latch::label $corner] [expr {$slope / 1e6}] $fitted $simulated \
        [expr {$fitted / $simulated}]]
    list [expr {abs([dict get $figures slope1_v_per_us] * 1e6 / $slowest - 1) < 1e-5}] \
        [expr {abs([dict get $figures slope4_v_per_us] * 1e6 / $fastest - 1) < 1e-5}] \
        [expr {abs($fitted / $simulated - 1) < 0.03}]
}

# A run at twice the fit's points less one puts a slope halfway in log slope
# between each pair of fitted points.
set tt {process tt temp 27 vdd 1.0}
set double [expr {2 * [dict get $fit points] - 1}]
set dense [fire $tt $double $least $greatest]

test latch_sim-1.1 {tt: the fire bench runs the ends it is given and decides at every slope} -body {
    set wrong {}
    for {set n 1} {$n <= $double} {incr n} {
        if {[dict get $dense early${n}_frac] >= 0.1 || [dict get $dense end${n}_frac] <= 0.9} {
            lappend wrong $n
        }
    }
    list [expr {abs([dict get $dense slope1_v_per_us] * 1e6 / $least - 1) < 1e-5}] \
        [expr {abs([dict get $dense slope${double}_v_per_us] * 1e6 / $greatest - 1) < 1e-5}] $wrong
} -result {1 1 {}}

test latch_sim-1.2 {tt: between fitted points the fit reads within 1 ns of the bench} -body {
    set worst 0.0
    for {set n 2} {$n < $double} {incr n 2} {
        set slope [expr {[dict get $dense slope${n}_v_per_us] * 1e6}]
        set error [expr {[::bitsiz::latch::delay $fit $tt $slope] * 1e9 - [dict get $dense delay${n}_ns]}]
        puts [format "latch fit at tt 27 C 1.0 V, %.4f V/us: fitted minus run %+.2f ns" \
            [expr {$slope / 1e6}] $error]
        set worst [expr {max($worst, abs($error))}]
    }
    expr {$worst < 1.0}
} -result 1

test latch_sim-1.3 {ss, -40 C: the slow-cold delay agrees with its fit within 3 %} -body {
    against_fit {process ss temp -40 vdd 0.95}
} -result {1 1 1}

test latch_sim-1.4 {ff, 85 C, 0.95 V: the widest spread agrees with its fit within 3 %} -body {
    against_fit {process ff temp 85 vdd 0.95}
} -result {1 1 1}

test latch_sim-2.1 {every corner's range runs from the request's least slope to the greatest slew} -body {
    set off {}
    foreach corner [::bitsiz::latch::corners] {
        lassign [::bitsiz::latch::range $fit $corner] slowest fastest
        if {abs($slowest / $least - 1) > 1e-9 || abs($fastest / $greatest - 1) > 1e-9} {
            lappend off [::bitsiz::latch::label $corner]
        }
    }
    set off
} -result {}

test latch_sim-3.1 {tt: in reset the latch's INP side loads more than its INN side} -body {
    set corner {process tt temp 27 vdd 1.0}
    set deck [::bitsiz::latch::input_deck $corner [lindex $netlists 1]]
    set run [::bitsiz::ngspice::run [file join $scratch input] $deck]
    set figures [::bitsiz::ngspice::require $run {rst_state out_frac cin_inp_ff cin_inn_ff} "latch_input at tt"]
    dict with figures {}
    puts [format "latch_input at tt 27 C 1.0 V: INP %.2f fF, INN %.2f fF, RST %.3f, OUT %.2g" \
        $cin_inp_ff $cin_inn_ff $rst_state $out_frac]
    list [expr {$rst_state > 0.9 && $out_frac < 0.1}] [expr {$cin_inp_ff > $cin_inn_ff}] \
        [expr {$cin_inn_ff > 0}]
} -result {1 1 1}

test latch_sim-3.2 {the fit's input at tt is the input bench's} -body {
    set input [::bitsiz::latch::input $fit {process tt temp 27 vdd 1.0}]
    list [expr {abs([dict get $input inp_f] / ($cin_inp_ff * 1e-15) - 1) < 1e-3}] \
        [expr {abs([dict get $input inn_f] / ($cin_inn_ff * 1e-15) - 1) < 1e-3}]
} -result {1 1}

file delete -force $scratch
cleanupTests
