package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require bitsiz

set fixture [file join $here cases fits latch.tcl]
set request [file join [file dirname $here] specs zcd.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bitsiz-latch-[pid]]
file delete -force $scratch
file mkdir $scratch

proc fails_naming {script fragment} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    expr {[string first $fragment $message] >= 0 ? "fails" : "wrong error: $message"}
}

# a file with one replacement, written to a scratch file
proc edited {from to {source ""}} {
    global fixture scratch
    if {$source eq ""} {
        set source $fixture
    }
    set channel [open $source r]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "[file tail $source] holds no '$from'"
    }
    set path [file join $scratch edited-[incr ::edits].tcl]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

# the fixture without the lines that hold any of the fragments
proc without {args} {
    global fixture scratch
    set channel [open $fixture r]
    set lines [split [read $channel] \n]
    close $channel
    foreach fragment $args {
        set lines [lsearch -all -inline -not -glob $lines *$fragment*]
    }
    set path [file join $scratch edited-[incr ::edits].tcl]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

set fit [::bitsiz::latch::read $fixture]
set tt {process tt temp 27 vdd 1.0}
set slow_cold {process ss temp -40 vdd 0.95}
set ff_high {process ff temp 85 vdd 1.05}
set ff_low {process ff temp 85 vdd 0.95}

test latch-1.1 {the fixture reads} -body {
    llength [dict get $fit corners]
} -result 17

test latch-1.2 {a missing fit file fails and names the command} -body {
    fails_naming {::bitsiz::latch::read [file join $scratch none.tcl]} "bitsiz fit latch"
} -result fails

test latch-1.3 {a file that is not a dict fails} -body {
    fails_naming {::bitsiz::latch::read [edited "points 5" "points"]} "does not hold a dict"
} -result fails

test latch-1.4 {a fit of the earlier kind, without input capacitance, fails} -body {
    fails_naming {::bitsiz::latch::read [edited "bitsiz latch fit 2" "bitsiz latch fit 1"]} "not a latch fit"
} -result fails

test latch-1.5 {two slopes are too few} -body {
    fails_naming {::bitsiz::latch::read [edited "{339300 1e6 4e6 16e6 100e6} delays {150e-9 110e-9 90e-9 80e-9 78e-9}" \
        "{339300 100e6} delays {150e-9 78e-9}"]} "need at least 3"
} -result fails

test latch-1.6 {slopes and delays of unequal count fail} -body {
    fails_naming {::bitsiz::latch::read [edited "delays {150e-9 110e-9 90e-9 80e-9 78e-9}" \
        "delays {150e-9 110e-9 90e-9 80e-9}"]} "need at least 3"
} -result fails

test latch-1.21 {a corner of fewer slopes than the fit's points fails} -body {
    fails_naming {::bitsiz::latch::read [edited "{339300 1e6 4e6 16e6 100e6} delays {150e-9 110e-9 90e-9 80e-9 78e-9}" \
        "{339300 1e6 16e6 100e6} delays {150e-9 110e-9 80e-9 78e-9}"]} "4 slopes where the fit has 5 points"
} -result fails

test latch-1.22 {a fit without its count of points, or with a garbled one, fails} -body {
    list [fails_naming {::bitsiz::latch::read [edited "points 5\n" ""]} "points '' is not a count"] \
        [fails_naming {::bitsiz::latch::read [edited "points 5" "points 5x"]} "points '5x' is not a count"]
} -result {fails fails}

test latch-1.7 {slopes out of order fail} -body {
    fails_naming {::bitsiz::latch::read [edited "{339300 1e6 4e6 16e6 100e6} delays {150e-9 110e-9 90e-9 80e-9 78e-9}" \
        "{339300 4e6 1e6 16e6 100e6} delays {150e-9 110e-9 90e-9 80e-9 78e-9}"]} "do not rise"
} -result fails

test latch-1.8 {a negative delay fails} -body {
    fails_naming {::bitsiz::latch::read [edited "110e-9 90e-9 80e-9" "110e-9 -90e-9 80e-9"]} \
        "not a positive number"
} -result fails

test latch-1.9 {a garbled current fails} -body {
    fails_naming {::bitsiz::latch::read [edited "idd_ua 0.117" "idd_ua 0.1x17"]} "not a positive number"
} -result fails

test latch-1.10 {a corner without its current fails} -body {
    fails_naming {::bitsiz::latch::read [edited " idd_ua 0.117" ""]} "has no idd_ua"
} -result fails

test latch-1.11 {a corner given twice fails} -body {
    fails_naming {::bitsiz::latch::read [edited "process ss temp -40 vdd 0.95" "process tt temp 27 vdd 1.0"]} \
        "tt 27 C 1.0 V appears twice"
} -result fails

test latch-1.12 {a file with no corners fails} -body {
    set path [file join $scratch empty.tcl]
    set channel [open $path w]
    puts $channel "kind {bitsiz latch fit 2}\npoints 5\ncorners {}"
    close $channel
    fails_naming {::bitsiz::latch::read $path} "no corners"
} -result fails

test latch-1.13 {a fit without the crossing corners fails and names the file} -body {
    set path [without "process ff temp 85 vdd 0.95" "process fs temp 85 vdd 0.95"]
    fails_naming {::bitsiz::latch::read $path} "$path has no corner ff 85 C 0.95 V"
} -result fails

test latch-1.14 {a fit without one crossing corner fails and names it} -body {
    fails_naming {::bitsiz::latch::read [without "process fs temp 85 vdd 0.95"]} "has no corner fs 85 C 0.95 V"
} -result fails

test latch-1.15 {a fit without a table corner fails and names it} -body {
    fails_naming {::bitsiz::latch::read [without "process sf temp 27 vdd 1.0"]} "has no corner sf 27 C 1.0 V"
} -result fails

test latch-1.16 {a corner without either input capacitance fails} -body {
    list [fails_naming {::bitsiz::latch::read [edited " cin_inp_f 9.9e-15" ""]} "has no cin_inp_f"] \
        [fails_naming {::bitsiz::latch::read [edited " cin_inn_f 2.3e-15" ""]} "has no cin_inn_f"]
} -result {fails fails}

test latch-1.17 {a garbled or zero input capacitance fails} -body {
    list [fails_naming {::bitsiz::latch::read [edited "cin_inp_f 9.9e-15" "cin_inp_f 9.9e-1x5"]} \
        "cin_inp_f holds '9.9e-1x5', not a positive number"] \
        [fails_naming {::bitsiz::latch::read [edited "cin_inn_f 2.3e-15" "cin_inn_f 0"]} \
        "cin_inn_f holds '0', not a positive number"]
} -result {fails fails}

test latch-1.18 {a garbled temperature, supply or chain gain fails} -body {
    list [fails_naming {::bitsiz::latch::read [edited "process tt temp 27 vdd 1.0" "process tt temp 2x7 vdd 1.0"]} \
        "temp '2x7', not a number"] \
        [fails_naming {::bitsiz::latch::read [edited "process tt temp 27 vdd 1.0" "process tt temp 27 vdd 1.x"]} \
        "vdd '1.x', not a number"] \
        [fails_naming {::bitsiz::latch::read [edited "chain_gain_db 73.7" "chain_gain_db 7x3.7"]} \
        "chain_gain_db '7x3.7' is not a number"]
} -result {fails fails fails}

test latch-1.19 {a corner without its supply fails} -body {
    fails_naming {::bitsiz::latch::read [edited "process tt temp 27 vdd 1.0" "process tt temp 27"]} "has no vdd"
} -result fails

# 1 and 1.0 are one supply, so the two entries are one corner
test latch-1.20 {a corner given twice with its supply written otherwise fails} -body {
    fails_naming {::bitsiz::latch::read [edited "process tt temp 85 vdd 1.0" "process tt temp 27 vdd 1"]} \
        "appears twice"
} -result fails

test latch-2.1 {the delay at a fitted slope is the fitted delay} -body {
    lmap slope {339300 1e6 4e6 16e6 100e6} {::bitsiz::latch::delay $fit $tt $slope}
} -result {1.5e-7 1.1e-7 9e-8 8e-8 7.8e-8}

# halfway in log slope between 1 and 4 V/us is 2 V/us, between 16 and 100 V/us 40 V/us
test latch-2.2 {between fitted slopes the delay is linear in log slope} -body {
    lmap slope {2e6 8e6 40e6} {format %.6g [expr {[::bitsiz::latch::delay $fit $tt $slope] * 1e9}]}
} -result {100 85 79}

test latch-2.3 {a slope just under the least is refused, naming the slope, the corner and the range} -body {
    fails_naming {::bitsiz::latch::delay $fit $tt [expr {339300 * (1 - 1e-8)}]} \
        "slope 0.339299997 V/us is outside the latch fit at tt 27 C 1.0 V (0.3393 to 100 V/us)"
} -result fails

test latch-2.4 {a slope just over the greatest is refused} -body {
    fails_naming {::bitsiz::latch::delay $fit $tt [expr {100e6 * (1 + 1e-8)}]} \
        "slope 100.000001 V/us is outside the latch fit at tt 27 C 1.0 V"
} -result fails

test latch-2.5 {both ends are accepted exactly} -body {
    list [::bitsiz::latch::delay $fit $tt 339300] [::bitsiz::latch::delay $fit $tt 100e6] \
        [::bitsiz::latch::delay $fit $tt [expr {0.3393e-3 * 1e9}]]
} -result {1.5e-7 7.8e-8 1.5e-7}

# the reader reads a slope within round-off of an end at that end
test latch-2.6 {slopes at the edge of the reader's tolerance} -body {
    list [catch {::bitsiz::latch::delay $fit $tt [expr {339300 * (1 - 1e-10)}]}] \
        [catch {::bitsiz::latch::delay $fit $tt [expr {339300 * (1 - 2e-9)}]}] \
        [catch {::bitsiz::latch::delay $fit $tt [expr {100e6 * (1 + 1e-10)}]}] \
        [catch {::bitsiz::latch::delay $fit $tt [expr {100e6 * (1 + 2e-9)}]}] \
        [::bitsiz::latch::delay $fit $tt [expr {100e6 * (1 + 1e-10)}]]
} -result {0 1 0 1 7.8e-8}

test latch-2.7 {a corner the fit does not hold fails} -body {
    fails_naming {::bitsiz::latch::delay $fit {process ff temp 85 vdd 1.2} 2e6} "no corner ff 85 C 1.2 V"
} -result fails

test latch-2.8 {a slope that is not a number fails} -body {
    fails_naming {::bitsiz::latch::delay $fit $tt fast} "not a positive number"
} -result fails

test latch-2.9 {current, input and range of a corner} -body {
    list [::bitsiz::latch::current $fit $slow_cold] [::bitsiz::latch::input $fit $slow_cold] \
        [::bitsiz::latch::range $fit $slow_cold]
} -result {0.109 {inp_f 11.8e-15 inn_f 2.19e-15} {339300 100e6}}

test latch-2.10 {ff 85 C at 1.05 V and at 0.95 V are two corners} -body {
    list [::bitsiz::latch::current $fit $ff_high] [::bitsiz::latch::current $fit $ff_low] \
        [dict get [::bitsiz::latch::input $fit $ff_high] inp_f] [dict get [::bitsiz::latch::input $fit $ff_low] inp_f] \
        [::bitsiz::latch::delay $fit $ff_high 339300] [::bitsiz::latch::delay $fit $ff_low 339300]
} -result {0.137 0.125 8.3e-15 8.0e-15 1.46e-7 1.52e-7}

test latch-2.11 {a corner matches by value} -body {
    list [::bitsiz::latch::current $fit {process ff temp 85.0 vdd 1.050}] \
        [::bitsiz::latch::current $fit {process tt temp 27 vdd 1}]
} -result {0.137 0.117}

test latch-2.12 {a corner without its supply is refused} -body {
    fails_naming {::bitsiz::latch::current $fit {process ff temp 85}} "has no vdd"
} -result fails

test latch-2.13 {slow cold: the delay at the request's slowest slope is finite and within the fit} -body {
    set slope [::bitsiz::latch::least_slope $request]
    set delay [::bitsiz::latch::delay $fit $slow_cold $slope]
    set delays [dict get [::bitsiz::latch::entry $fit $slow_cold] delays]
    list [expr {$delay == $delay && $delay < 1e-6}] \
        [expr {$delay >= [tcl::mathfunc::min {*}$delays] && $delay <= [tcl::mathfunc::max {*}$delays]}] $delay
} -result {1 1 1.65e-7}

test latch-3.1 {without a fit file the chain keeps its flag} -body {
    set term [::bitsiz::delay::latch_term $tt [file join $scratch none.tcl]]
    set stage {av 16.94 tau 32.9e-9 vsw 0.5216 vlin 0.081}
    list $term [dict get [::bitsiz::delay::stage_sum [list $stage] 339.3 $term] flag]
} -result {{} {latch term zero: no latch fit exists}}

# the per-stage sum hands the latch 339.3 V/s times 16.94 cubed, about 1.65 V/us
test latch-3.2 {with the fit the chain adds the latch delay at its output slope} -body {
    set term [::bitsiz::delay::latch_term $tt $fixture]
    set stage {av 16.94 tau 32.9e-9 vsw 0.5216 vlin 0.081}
    set stages [list $stage $stage $stage]
    set with [::bitsiz::delay::stage_sum $stages 339.3 $term]
    set seen [expr {339.3 * 16.94 ** 3}]
    list [dict get $with flag] [expr {abs([dict get $with latch] - [::bitsiz::latch::delay $fit $tt $seen]) < 1e-15}]
} -result {{} 1}

test latch-3.3 {a garbled fit file fails the chain rather than dropping the latch} -body {
    fails_naming {::bitsiz::delay::latch_term $tt [edited "points 5" "points"]} "does not hold a dict"
} -result fails

test latch-3.4 {the latch term keeps its corner's supply} -body {
    set high [::bitsiz::delay::latch_term $ff_high $fixture]
    set low [::bitsiz::delay::latch_term $ff_low $fixture]
    list [{*}$high 339300] [{*}$low 339300]
} -result {1.46e-7 1.52e-7}

test latch-3.5 {the latch term refuses a chain slope outside the fit} -body {
    set stage {av 8 tau 32.9e-9 vsw 0.5216 vlin 0.081}
    fails_naming {::bitsiz::delay::stage_sum [list $stage $stage $stage] 339.3 \
        [::bitsiz::delay::latch_term $tt $fixture]} "outside the latch fit at tt 27 C 1.0 V"
} -result fails

test latch-3.6 {a corner the fit does not hold fails the latch term} -body {
    fails_naming {::bitsiz::delay::latch_term {process tt temp 27 vdd 0.95} $fixture} "no corner tt 27 C 0.95 V"
} -result fails

test latch-4.1 {the fit covers the table corners at their supplies, then the fast hot crossings at 0.95 V} -body {
    lmap corner [::bitsiz::latch::corners] {list [dict get $corner process] [dict get $corner temp] [dict get $corner vdd]}
} -result {{tt -40 1.0} {tt 27 1.0} {tt 85 1.0} {ss -40 0.95} {ss 27 0.95} {ss 85 0.95} {ff -40 1.05} {ff 27 1.05} {ff 85 1.05} {sf -40 1.0} {sf 27 1.0} {sf 85 1.0} {fs -40 1.0} {fs 27 1.0} {fs 85 1.0} {ff 85 0.95} {fs 85 0.95}}

test latch-4.2 {the fit deck asks the fire bench for its own count and ends of slopes} -body {
    set deck [::bitsiz::latch::fire_deck $tt {} 11 339300 100e6]
    list [regexp -line {^\.param points=11$} $deck] [regexp -line {^\.param slowest=339300$} $deck] \
        [regexp -line {^\.param fastest=100000000$} $deck] [regexp -line {^\.param points=2$} $deck]
} -result {1 1 1 0}

test latch-4.3 {without ends the fire deck leaves them to stage 1} -body {
    set deck [::bitsiz::latch::fire_deck $tt {} 2]
    list [regexp -line {^\.param slowest=0$} $deck] [regexp -line {^\.param fastest=0$} $deck]
} -result {1 1}

test latch-4.4 {a fit of fewer than three slopes is refused before any run} -body {
    fails_naming {::bitsiz::latch::fit -points 2} "at least 3"
} -result fails

test latch-4.5 {a fit without its netlists is refused before any run} -body {
    fails_naming {::bitsiz::latch::fit -latch [file join $scratch none.spice]} "no netlist"
} -result fails

# 0.3393 V/ms through 60 dB, then through 66 dB (1995.26)
test latch-4.6 {the least slope is the request's slowest times its least chain gain} -body {
    list [expr {abs([::bitsiz::latch::least_slope $request] / 339300 - 1) < 1e-12}] \
        [format %.6g [::bitsiz::latch::least_slope [edited "gain_db {min 60 stretch 80}" "gain_db {min 66 stretch 80}" $request]]]
} -result {1 676993}

test latch-4.7 {a request without its slowest slope or least gain fails and names the file} -body {
    set slopeless [edited "slope_v_per_ms {max 33.93 min 0.3393}" "slope_v_per_ms {max 33.93}" $request]
    set gainless [edited "gain_db {min 60 stretch 80}" "gain_db {stretch 80}" $request]
    list [fails_naming {::bitsiz::latch::least_slope $slopeless} "$slopeless has no slope_v_per_ms min"] \
        [fails_naming {::bitsiz::latch::least_slope $gainless} "$gainless has no gain_db min"]
} -result {fails fails}

test latch-4.8 {a garbled or zero slowest slope fails} -body {
    list [fails_naming {::bitsiz::latch::least_slope [edited "min 0.3393" "min 0.33x93" $request]} "is not a number"] \
        [fails_naming {::bitsiz::latch::least_slope [edited "min 0.3393" "min 0" $request]} "is not positive"]
} -result {fails fails}

test latch-4.9 {a request whose least slope passes the greatest slew is refused before any run} -body {
    fails_naming {::bitsiz::latch::fit -request [edited "min 0.3393" "min 339.3" $request] \
        -runs [file join $scratch runs]} "is not under the greatest slew"
} -result fails

test latch-4.10 {the fit's slopes run evenly in log slope between its exact ends} -body {
    set slopes [::bitsiz::latch::slopes 339300 100e6 11]
    set ratios [lmap low [lrange $slopes 0 end-1] high [lrange $slopes 1 end] {expr {$high / $low}}]
    list [llength $slopes] [lindex $slopes 0] [lindex $slopes end] \
        [expr {[tcl::mathfunc::max {*}$ratios] / [tcl::mathfunc::min {*}$ratios] - 1 < 1e-12}]
} -result {11 339300.0 100000000.0 1}

# figures as the three benches print them, for a fit of three slopes
set wanted {339300.0 5824946.35 100000000.0}
set fire_figures {chain_gain_db 73.7 slope1_v_per_us 0.3393 slope2_v_per_us 5.82495 slope3_v_per_us 100
    early1_frac 0 end1_frac 1 delay1_ns 150.2 early2_frac 0 end2_frac 1 delay2_ns 80.5
    early3_frac 0 end3_frac 1 delay3_ns 79.2}
set input_figures {rst_state 1 out_frac 0 cin_inp_ff 9.87 cin_inn_ff 2.26}

proc printed {figures} {
    set lines {}
    dict for {name value} $figures {
        lappend lines "$name = $value"
    }
    ::bitsiz::ngspice::result 0 [join $lines \n]
}

proc corner_fit {{fire {}} {input {}}} {
    global tt wanted fire_figures input_figures
    ::bitsiz::latch::corner_fit $tt [printed [dict merge $fire_figures $fire]] \
        [printed {idd_ua 0.117}] [printed [dict merge $input_figures $input]] $wanted
}

test latch-5.1 {a corner's figures from its three runs} -body {
    set corner [corner_fit]
    lmap key {process vdd slopes delays idd_ua cin_inp_f cin_inn_f} {dict get $corner $key}
} -result {tt 1.0 {339300 5824946.35 100000000} {1.502e-07 8.05e-08 7.92e-08} 0.117 9.87e-15 2.26e-15}

test latch-5.2 {a decision just before the crossing or short of the rail at any slope fails the fit} -body {
    list [catch {corner_fit {early2_frac 0.0999 end2_frac 0.9001}}] \
        [fails_naming {corner_fit {early2_frac 0.1001}} "wrong decision at slope 2"] \
        [fails_naming {corner_fit {end3_frac 0.8999}} "wrong decision at slope 3"]
} -result {0 fails fails}

test latch-5.3 {a slope the bench ran other than the one asked for fails the fit} -body {
    list [catch {corner_fit {slope1_v_per_us 0.339303}}] \
        [fails_naming {corner_fit {slope1_v_per_us 0.339304}} "ran slope 1 at 0.339304 V/us, not 0.3393 V/us"] \
        [fails_naming {corner_fit {slope3_v_per_us 99.998}} "ran slope 3"]
} -result {0 fails fails}

test latch-5.4 {a slope without its delay fails the fit} -body {
    fails_naming {::bitsiz::latch::corner_fit $tt [printed [dict remove $fire_figures delay2_ns]] \
        [printed {idd_ua 0.117}] [printed $input_figures] $wanted} "missing: delay2_ns"
} -result fails

test latch-5.5 {an input run out of reset fails the fit} -body {
    list [catch {corner_fit {} {rst_state 0.9001 out_frac 0.0999}}] \
        [fails_naming {corner_fit {} {rst_state 0.8999}} "not in reset"] \
        [fails_naming {corner_fit {} {out_frac 0.1001}} "not in reset"]
} -result {0 fails fails}

test latch-5.6 {an input run without a side or with a side not positive fails the fit} -body {
    list [fails_naming {::bitsiz::latch::corner_fit $tt [printed $fire_figures] [printed {idd_ua 0.117}] \
        [printed [dict remove $input_figures cin_inn_ff]] $wanted} "missing: cin_inn_ff"] \
        [fails_naming {corner_fit {} {cin_inp_ff 0}} "cin_inp_ff 0 is not positive"] \
        [fails_naming {corner_fit {} {cin_inn_ff -0.1}} "cin_inn_ff -0.1 is not positive"]
} -result {fails fails fails}

test latch-5.7 {a current run without its figure fails the fit} -body {
    fails_naming {::bitsiz::latch::corner_fit $tt [printed $fire_figures] [printed {}] \
        [printed $input_figures] $wanted} "latch_current at tt 27 C 1.0 V failed"
} -result fails

file delete -force $scratch
cleanupTests
