package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bitsiz-benches-[pid]]
file delete -force $scratch
file mkdir $scratch

# Run a bench the way signoff does: title line, models, vdd, the cell, then the deck's body.
proc run_bench {bench cell parameters} {
    global root scratch env
    set channel [open [file join $root benches $bench.sp] r]
    set lines [split [read $channel] \n]
    close $channel

    set deck [list [lindex $lines 0] \
        ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".param vdd=1.0"]
    dict for {name value} $parameters {
        lappend deck ".param $name=$value"
    }
    if {$cell ne ""} {
        lappend deck ".include $cell"
    }
    lappend deck {*}[lrange $lines 1 end]

    set folder [file join $scratch $bench-[incr ::run_count]]
    file mkdir $folder
    set path [file join $folder deck.sp]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel

    set status [catch {exec ngspice -b $path 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

proc figure {result name} {
    lassign $result status figures output
    if {![dict exists $figures $name]} {
        error "no figure $name in:\n$output"
    }
    return [dict get $figures $name]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set standin [file join $cases standin_stage.spice]
set linear {standin_gm 10u standin_rout 1.5meg standin_cself 20f standin_offset 0 standin_tail 0.123}

# one pole of 1.5 Mohm on 20 fF plus the bench's 5 fF: 4.244 MHz; gain 15, or 23.52 dB
test benches-1.1 {stage_ac reads gain and bandwidth of a known pole} -body {
    set result [run_bench stage_ac $standin $linear]
    list [near [figure $result gain_db] 23.522 0.01] [near [figure $result bw_mhz] 4.2441 0.01] \
        [near [figure $result tail_vds_mv] 123 0.01]
} -result {1 1 1}

test benches-1.2 {stage_ac bandwidth moves with the load, not the gain} -body {
    set result [run_bench stage_ac $standin [dict replace $linear standin_cself 45f]]
    list [near [figure $result gain_db] 23.522 0.01] [near [figure $result bw_mhz] 2.1221 0.01]
} -result {1 1}

test benches-1.3 {stage_ac without the cell fails} -body {
    set result [run_bench stage_ac "" {}]
    dict exists [lindex $result 1] bw_mhz
} -result 0

# the sense of vos_mv is the differential input that balances the outputs
test benches-2.1 {stage_offset finds a positive offset} -body {
    set result [run_bench stage_offset $standin [dict replace $linear standin_offset 3.21m]]
    near [figure $result vos_mv] 3.21 0.01
} -result 1

test benches-2.2 {stage_offset finds a negative offset} -body {
    set result [run_bench stage_offset $standin [dict replace $linear standin_offset -4.56m]]
    near [figure $result vos_mv] -4.56 0.01
} -result 1

test benches-2.3 {stage_offset resolves 10 uV} -body {
    set one [figure [run_bench stage_offset $standin [dict replace $linear standin_offset 1.000m]] vos_mv]
    set two [figure [run_bench stage_offset $standin [dict replace $linear standin_offset 1.012m]] vos_mv]
    near [expr {$two - $one}] 0.012 0.002
} -result 1

test benches-2.4 {stage_offset beyond its sweep prints no figure} -body {
    set result [run_bench stage_offset $standin [dict replace $linear standin_offset 60m]]
    dict exists [lindex $result 1] vos_mv
} -result 0

file delete -force $scratch
cleanupTests
