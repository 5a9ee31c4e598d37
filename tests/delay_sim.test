package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require bitsiz
namespace path ::bitsiz::delay

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bitsiz-delay-sim-[pid]]
file delete -force $scratch
file mkdir $scratch
set env(HOME) [file join $scratch home]
file mkdir [file join $env(HOME) .xschem]

# stage 1's schematic netlist at tt, through the three benches, once
proc simulated {} {
    global scratch root simulated
    if {[info exists simulated]} {
        return $simulated
    }
    set build [file join $scratch build]
    exec [info nameofexecutable] [file join $root bin bitsiz] views \
        --sizes [file join $root designs zcd sizes.tcl] --build $build
    set netlist [file join $build netlist zcd_stage1.spice]

    set names $::bitsiz::delay::bench_figures
    set jobs {}
    dict for {bench wanted} $names {
        lappend jobs [list [file join $scratch $bench] \
            [::bitsiz::ngspice::deck [::bitsiz::ngspice::bench $bench] -include [list $netlist]]]
    }
    set figures [dict create]
    foreach result [::bitsiz::ngspice::run_all $jobs] {bench wanted} $names {
        set figures [dict merge $figures [::bitsiz::ngspice::require $result $wanted $bench]]
    }

    set simulated [dict merge [dict create figures $figures] [compare $figures]]
    puts [compare_table $simulated "zcd_stage1 schematic at tt, delay by ngspice and by the models"]
    return $simulated
}

# the slowest, the one nearest the crossover VSW / (AV tau), and the fastest
proc chosen {} {
    set simulated [simulated]
    set stage [dict get $simulated stage]
    dict with stage {}
    set crossover [expr {$vsw / ($av * $tau)}]
    set rows [dict get $simulated rows]
    set nearest 0
    set best Inf
    foreach row $rows index {0 1 2 3 4} {
        set distance [expr {abs(log([dict get $row slope] / $crossover))}]
        if {$distance < $best} {
            set best $distance
            set nearest $index
        }
    }
    return [dict create slowest [lindex $rows 0] crossover [lindex $rows $nearest] \
        fastest [lindex $rows end]]
}

proc within {row model factor} {
    set ratio [expr {[dict get $row $model] / [dict get $row simulated]}]
    if {$ratio <= $factor && $ratio >= 1.0 / $factor} {
        return 1
    }
    format "%s gives %.2f ns against %.2f ns simulated (ratio %.3f) at %.4g V/us" $model \
        [expr {[dict get $row $model] * 1e9}] [expr {[dict get $row simulated] * 1e9}] $ratio \
        [expr {[dict get $row slope] / 1e6}]
}

test delay_sim-0.1 {the factor-of-1.5 check just inside and just past its limit, both ways} -body {
    lmap ratio {1.49 1.51 0.6712 0.6622} {
        expr {[within [dict create simulated 10e-9 model [expr {10e-9 * $ratio}] slope 1e6] model 1.5] eq 1}
    }
} -result {1 0 1 0}

foreach {number which} {1 slowest 2 crossover 3 fastest} {
    test delay_sim-1.$number "equation 3.3 within a factor of 1.5 at the $which slope" -body {
        within [dict get [chosen] $which] closed 1.5
    } -result 1

    test delay_sim-2.$number "two-limit stage within a factor of 1.5 at the $which slope" -body {
        within [dict get [chosen] $which] two 1.5
    } -result 1
}

test delay_sim-3.1 {the slowest ramp's delay is tau from the measured bandwidth} -body {
    set simulated [simulated]
    set tau [expr {1 / (2 * acos(-1) * [dict get $simulated figures bw_mhz] * 1e6)}]
    within [dict create simulated [dict get [lindex [dict get $simulated rows] 0] simulated] \
        tau $tau slope 339.3] tau 1.1
} -result 1

test delay_sim-3.2 {the delay falls as the slope rises} -body {
    set delays [lmap row [dict get [simulated] rows] {dict get $row simulated}]
    expr {[lsort -real -decreasing $delays] eq $delays}
} -result 1

test delay_sim-3.4 {the delay falls as the slope rises, within 0.1 ns} -body {
    set delays [lmap row [dict get [simulated] rows] {dict get $row simulated}]
    set rises {}
    foreach earlier [lrange $delays 0 end-1] later [lrange $delays 1 end] {
        if {$later > $earlier + 0.1e-9} {
            lappend rises [format "%.3f ns to %.3f ns" [expr {$earlier * 1e9}] [expr {$later * 1e9}]]
        }
    }
    set rises
} -result {}

test delay_sim-3.3 {the DC gain of the transfer agrees with stage_ac within 0.5 dB} -body {
    set figures [dict get [simulated] figures]
    expr {abs(20 * log10([dict get $figures av_dc]) - [dict get $figures gain_db]) < 0.5}
} -result 1

file delete -force $scratch
cleanupTests
