package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require bitsiz
namespace path ::bitsiz::ngspice

set cases [file join $here cases ngspice]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bitsiz-ngspice-[pid]]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc fails_naming {script word} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    expr {[string first $word $message] >= 0 ? 1 : $message}
}

test ngspice-1.1 {models of tt include the kit's tt corner file} -body {
    set lines [models tt]
    list [expr {[lsearch -glob $lines "*/sky130A/libs.tech/combined/corners/tt.spice"] >= 0}] \
        [expr {[lsearch -glob $lines "*corners/ss.spice"] >= 0}] \
        [expr {[lsearch -nocase -exact $lines ".param mc_mm_switch=0"] >= 0}]
} -result {1 0 1}

test ngspice-1.2 {every include of a section exists} -body {
    set missing {}
    foreach process {tt ss ff sf fs} {
        foreach line [models $process] {
            if {[regexp {^\.include (\S+)$} $line -> path] && ![file exists $path]} {
                lappend missing $path
            }
        }
    }
    set missing
} -result {}

test ngspice-1.3 {a process the library lacks fails} -body {
    fails_naming {models xx} "process 'xx'"
} -result 1

test ngspice-1.4 {a kit that is not installed fails} -body {
    fails_naming {models tt nokit} "no kit nokit"
} -result 1

test ngspice-2.1 {figures keep numbers, the last of a repeated name, and skip words} -body {
    figures [case output.txt]
} -result {tail_vds_mv 2.1146141712e+02 gain_db 2.457715e+01 bw_mhz 5.1}

test ngspice-2.2 {error lines are found} -body {
    llength [errors [case output.txt]]
} -result 1

test ngspice-3.1 {a deck is title, models, temperature, supply, parameters, cells, body} -body {
    set cell [file join $scratch cell.spice]
    close [open $cell w]
    set deck [split [deck [case divider.sp] -corner {process ss temp -40 vdd 0.95} \
        -params {load 5f} -include [list $cell]] \n]
    set models [llength [models ss]]
    list [lindex $deck 0] [lindex $deck [expr {$models + 1}]] [lindex $deck [expr {$models + 2}]] \
        [lindex $deck [expr {$models + 3}]] [lindex $deck [expr {$models + 4}]] \
        [lindex $deck [expr {$models + 5}]]
} -result [list {resistor divider with a known midpoint} {.temp -40} {.param vdd=0.95} \
    {.param load=5f} ".include [file join $scratch cell.spice]" {Vsupply top 0 {vdd}}]

test ngspice-3.2 {a corner without its supply fails} -body {
    fails_naming {deck [case divider.sp] -corner {process tt temp 27}} "no vdd"
} -result 1

test ngspice-3.3 {a missing cell file fails} -body {
    fails_naming {deck [case divider.sp] -include [list [file join $scratch absent.spice]]} \
        "cannot read"
} -result 1

test ngspice-3.4 {a bench with no body fails} -body {
    fails_naming {deck "title only\n"} "title line and a body"
} -result 1

# one kit section load is about a second, so the runs share few processes
test ngspice-4.1 {runs side by side come back in their own order} -body {
    set jobs {}
    foreach vdd {1.0 0.8 1.2} {
        lappend jobs [list [file join $scratch run-$vdd] \
            [deck [case divider.sp] -corner [list process tt temp 27 vdd $vdd]]]
    }
    lmap result [run_all $jobs 2] {
        list [dict get $result status] [format %.1f [dict get $result figures mid_mv]] \
            [dict get $result figures ratio]
    }
} -result {{0 250.0 0.25} {0 200.0 0.25} {0 300.0 0.25}}

test ngspice-4.2 {each run has its own folder, the kit's init and one thread} -body {
    set channel [open [file join $scratch run-0.8 .spiceinit] r]
    set init [string trim [read $channel]]
    close $channel
    list [file exists [file join $scratch run-0.8 deck.sp]] \
        [regexp -line {^set ngbehavior=hsa$} $init] [regexp -line {^set num_threads=1$} $init]
} -result {1 1 1}

test ngspice-4.3 {require names what a failed run lacks} -body {
    set result [run [file join $scratch broken] [deck [case broken.sp]]]
    fails_naming {require $result {late_ns}} "missing: late_ns"
} -result 1

test ngspice-4.4 {require returns only the named figures} -body {
    set result [run [file join $scratch divider] [deck [case divider.sp]]]
    require $result {ratio}
} -result {ratio 0.25}

test ngspice-4.5 {zero workers fail} -body {
    fails_naming {run_all {} 0} "workers '0'"
} -result 1

file delete -force $scratch
cleanupTests
