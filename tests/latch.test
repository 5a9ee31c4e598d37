package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require bitsiz

set fixture [file join $here cases fits latch.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bitsiz-latch-[pid]]
file delete -force $scratch
file mkdir $scratch

proc fails_naming {script fragment} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    expr {[string first $fragment $message] >= 0 ? "fails" : "wrong error: $message"}
}

# the fixture with one replacement, written to a scratch file
proc edited {from to} {
    global fixture scratch
    set channel [open $fixture r]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "the fixture holds no '$from'"
    }
    set path [file join $scratch edited-[incr ::edits].tcl]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

set fit [::bitsiz::latch::read $fixture]

test latch-1.1 {the fixture reads} -body {
    llength [dict get $fit corners]
} -result 2

test latch-1.2 {a missing fit file fails and names the command} -body {
    fails_naming {::bitsiz::latch::read [file join $scratch none.tcl]} "bitsiz fit latch"
} -result fails

test latch-1.3 {a file that is not a dict fails} -body {
    fails_naming {::bitsiz::latch::read [edited "points 3" "points"]} "does not hold a dict"
} -result fails

test latch-1.4 {another kind of file fails} -body {
    fails_naming {::bitsiz::latch::read [edited "bitsiz latch fit 1" "bitsiz latch fit 0"]} "not a latch fit"
} -result fails

test latch-1.5 {two slopes are too few} -body {
    fails_naming {::bitsiz::latch::read [edited "slopes {1e6 4e6 16e6} delays {100e-9 80e-9 70e-9}" \
        "slopes {1e6 4e6} delays {100e-9 80e-9}"]} "need at least 3"
} -result fails

test latch-1.6 {slopes and delays of unequal count fail} -body {
    fails_naming {::bitsiz::latch::read [edited "delays {100e-9 80e-9 70e-9}" "delays {100e-9 80e-9}"]} \
        "need at least 3"
} -result fails

test latch-1.7 {slopes out of order fail} -body {
    fails_naming {::bitsiz::latch::read [edited "slopes {1e6 4e6 16e6}" "slopes {1e6 16e6 4e6}"]} \
        "do not rise"
} -result fails

test latch-1.8 {a negative delay fails} -body {
    fails_naming {::bitsiz::latch::read [edited "80e-9 70e-9" "-80e-9 70e-9"]} "not a positive number"
} -result fails

test latch-1.9 {a garbled current fails} -body {
    fails_naming {::bitsiz::latch::read [edited "idd_ua 0.12" "idd_ua 0.1x2"]} "not a positive number"
} -result fails

test latch-1.10 {a corner without its current fails} -body {
    fails_naming {::bitsiz::latch::read [edited " idd_ua 0.12" ""]} "has no idd_ua"
} -result fails

test latch-1.11 {a corner given twice fails} -body {
    fails_naming {::bitsiz::latch::read [edited "process ss temp -40" "process tt temp 27"]} "twice"
} -result fails

test latch-1.12 {a file with no corners fails} -body {
    set path [file join $scratch empty.tcl]
    set channel [open $path w]
    puts $channel "kind {bitsiz latch fit 1}\npoints 3\ncorners {}"
    close $channel
    fails_naming {::bitsiz::latch::read $path} "no corners"
} -result fails

test latch-2.1 {the delay at a fitted slope is the fitted delay} -body {
    list [::bitsiz::latch::delay $fit tt 27 1e6] [::bitsiz::latch::delay $fit tt 27 4e6] [::bitsiz::latch::delay $fit tt 27 16e6]
} -result {1e-7 8e-8 7e-8}

# halfway in log slope between 1 and 4 V/us is 2 V/us, halfway between 100 and 80 ns
test latch-2.2 {between fitted slopes the delay is linear in log slope} -body {
    list [format %.6g [expr {[::bitsiz::latch::delay $fit tt 27 2e6] * 1e9}]] \
        [format %.6g [expr {[::bitsiz::latch::delay $fit tt 27 8e6] * 1e9}]]
} -result {90 75}

test latch-2.3 {a slope just under the fitted range is refused} -body {
    fails_naming {::bitsiz::latch::delay $fit tt 27 0.999e6} "outside the latch fit at tt 27 C"
} -result fails

test latch-2.4 {a slope just over the fitted range is refused} -body {
    fails_naming {::bitsiz::latch::delay $fit tt 27 16.02e6} "outside the latch fit at tt 27 C"
} -result fails

# the reader reads a slope within one part in a million of an end at that end
test latch-2.9 {slopes at the edge of the reader's slack} -body {
    list [catch {::bitsiz::latch::delay $fit tt 27 [expr {1e6 * (1 - 5e-7)}]}] \
        [catch {::bitsiz::latch::delay $fit tt 27 [expr {1e6 * (1 - 2e-6)}]}] \
        [catch {::bitsiz::latch::delay $fit tt 27 [expr {16e6 * (1 + 5e-7)}]}] \
        [catch {::bitsiz::latch::delay $fit tt 27 [expr {16e6 * (1 + 2e-6)}]}] \
        [::bitsiz::latch::delay $fit tt 27 [expr {16e6 * (1 + 5e-7)}]]
} -result {0 1 0 1 7e-8}

test latch-2.5 {each corner has its own range} -body {
    list [catch {::bitsiz::latch::delay $fit ss -40 1.5e6}] [catch {::bitsiz::latch::delay $fit tt 27 1.5e6}] [catch {::bitsiz::latch::delay $fit ss -40 20e6}] \
        [catch {::bitsiz::latch::delay $fit tt 27 20e6}]
} -result {1 0 0 1}

test latch-2.6 {a corner the fit does not hold fails} -body {
    fails_naming {::bitsiz::latch::delay $fit ff 85 2e6} "no corner ff 85"
} -result fails

test latch-2.7 {a slope that is not a number fails} -body {
    fails_naming {::bitsiz::latch::delay $fit tt 27 fast} "not a positive number"
} -result fails

test latch-2.8 {current and range of a corner} -body {
    list [::bitsiz::latch::current $fit ss -40] [::bitsiz::latch::range $fit ss -40]
} -result {0.11 {2e6 32e6}}

test latch-3.1 {without a fit file the chain keeps its flag} -body {
    set term [::bitsiz::delay::latch_term tt 27 [file join $scratch none.tcl]]
    set stage {av 16.94 tau 32.9e-9 vsw 0.5216 vlin 0.081}
    list $term [dict get [::bitsiz::delay::stage_sum [list $stage] 339.3 $term] flag]
} -result {{} {latch term zero: no latch fit exists}}

# the per-stage sum hands the latch 339.3 V/s times 16.94 cubed, about 1.65 V/us
test latch-3.2 {with the fit the chain adds the latch delay at its output slope} -body {
    set term [::bitsiz::delay::latch_term tt 27 $fixture]
    set stage {av 16.94 tau 32.9e-9 vsw 0.5216 vlin 0.081}
    set stages [list $stage $stage $stage]
    set with [::bitsiz::delay::stage_sum $stages 339.3 $term]
    set seen [expr {339.3 * 16.94 ** 3}]
    list [dict get $with flag] [expr {abs([dict get $with latch] - [::bitsiz::latch::delay $fit tt 27 $seen]) < 1e-15}]
} -result {{} 1}

test latch-3.3 {a garbled fit file fails the chain rather than dropping the latch} -body {
    fails_naming {::bitsiz::delay::latch_term tt 27 [edited "points 3" "points"]} "does not hold a dict"
} -result fails

test latch-4.1 {the fit covers every table corner at its process's supply} -body {
    lmap corner [::bitsiz::latch::corners] {list [dict get $corner process] [dict get $corner temp] [dict get $corner vdd]}
} -result {{tt -40 1.0} {tt 27 1.0} {tt 85 1.0} {ss -40 0.95} {ss 27 0.95} {ss 85 0.95} {ff -40 1.05} {ff 27 1.05} {ff 85 1.05} {sf -40 1.0} {sf 27 1.0} {sf 85 1.0} {fs -40 1.0} {fs 27 1.0} {fs 85 1.0}}

test latch-4.2 {the fit deck asks the fire bench for its own count of slopes} -body {
    set deck [::bitsiz::latch::fire_deck {process tt temp 27 vdd 1.0} {} 5]
    list [regexp -line {^\.param points=5$} $deck] [regexp -line {^\.param points=2$} $deck]
} -result {1 0}

test latch-4.3 {a fit of fewer than three slopes is refused before any run} -body {
    fails_naming {::bitsiz::latch::fit -points 2} "at least 3"
} -result fails

test latch-4.4 {a fit without its netlists is refused before any run} -body {
    fails_naming {::bitsiz::latch::fit -latch [file join $scratch none.spice]} "no netlist"
} -result fails

file delete -force $scratch
cleanupTests
