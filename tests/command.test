package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set bitsiz [file join [file dirname $here] bin bitsiz]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bitsiz-command-[pid]]
file delete -force $scratch
file mkdir $scratch
set env(HOME) [file join $scratch home]

proc bitsiz {args} {
    set status [catch {exec $::bitsiz {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

proc files_under {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend found {*}[files_under $path]
        } else {
            lappend found [string range $path [string length $::scratch]+1 end]
        }
    }
    return [lsort $found]
}

test command-1.1 {help lists the subcommands} -body {
    lassign [bitsiz help] status output
    list $status [regexp -line {^\s+help\s} $output] [regexp -line {^\s+views\s} $output]
} -result {0 1 1}

test command-1.2 {an unknown subcommand fails} -body {
    lassign [bitsiz frobnicate] status output
    list $status [regexp {unknown command 'frobnicate'} $output]
} -result {1 1}

test command-1.3 {views writes schematic, symbol and netlist under the build folder} -body {
    set build [file join $scratch build-1]
    lassign [bitsiz views --sizes [file join $cases sizes zcd.tcl] --build $build] status output
    list $status [files_under $build]
} -result {0 {build-1/netlist/zcd_stage1.spice build-1/views/zcd/zcd_stage1.sch build-1/views/zcd/zcd_stage1.sym}}

test command-1.4 {views with bad sizes fails and writes nothing} -body {
    set build [file join $scratch build-2]
    lassign [bitsiz views --sizes [file join $cases sizes missing_device.tcl] --build $build] \
        status output
    list $status $output [file exists $build]
} -result {1 {bitsiz views: zcd_stage1: sizes have no device 'tail'} 0}

test command-1.5 {views refuses an unknown option} -body {
    lassign [bitsiz views --size x] status output
    list $status [regexp {unknown option '--size'} $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
