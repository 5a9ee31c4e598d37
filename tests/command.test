package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set bitsiz [file join [file dirname $here] bin bitsiz]
lappend auto_path [file join [file dirname $here] lib]
package require bitsiz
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
    list $status [regexp -line {^\s+help\s} $output] [regexp -line {^\s+views\s} $output] \
        [regexp -line {^\s+recompute\s} $output]
} -result {0 1 1 1}

test command-1.2 {an unknown subcommand fails} -body {
    lassign [bitsiz frobnicate] status output
    list $status [regexp {unknown command 'frobnicate'} $output]
} -result {1 1}

test command-1.3 {views writes schematic, symbol and netlist under the build folder} -body {
    set build [file join $scratch build-1]
    lassign [bitsiz views --sizes [file join $cases sizes zcd.tcl] --build $build] status output
    list $status [files_under $build]
} -result {0 {build-1/netlist/zcd_bias.spice build-1/netlist/zcd_latch.spice build-1/netlist/zcd_stage1.spice build-1/views/zcd/zcd_bias.sch build-1/views/zcd/zcd_bias.sym build-1/views/zcd/zcd_latch.sch build-1/views/zcd/zcd_latch.sym build-1/views/zcd/zcd_stage1.sch build-1/views/zcd/zcd_stage1.sym}}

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

test command-1.6 {views of the designed cells alone need no sizes file} -body {
    set build [file join $scratch build-3]
    lassign [bitsiz views --cells "zcd_latch zcd_bias" --sizes [file join $scratch absent.tcl] \
        --build $build] status output
    list $status [files_under $build]
} -result {0 {build-3/netlist/zcd_bias.spice build-3/netlist/zcd_latch.spice build-3/views/zcd/zcd_bias.sch build-3/views/zcd/zcd_bias.sym build-3/views/zcd/zcd_latch.sch build-3/views/zcd/zcd_latch.sym}}

test command-1.7 {views of a stage need its sizes file, and an unknown cell fails} -body {
    set build [file join $scratch build-4]
    lassign [bitsiz views --cells zcd_stage1 --sizes [file join $scratch absent.tcl] --build $build] \
        first message
    lassign [bitsiz views --cells "zcd_stage1 zcd_frob" --build $build] second other
    list $first [string match "*cannot read*absent.tcl*" $message] $second \
        [string match "*unknown cell 'zcd_frob'*" $other] [file exists $build]
} -result {1 1 1 1 0}

test command-2.1 {recompute writes one dict with the thesis's figures} -body {
    set build [file join $scratch build-3]
    lassign [bitsiz recompute --ratio 2.6 --build $build] status output
    set result [::bitsiz::data::read_dict [file join $build recompute.tcl]]
    list $status [lmap key {sum_3tau_mhz sum_slow100_mhz cascade_3tau_mhz cascade_slow100_mhz vsw_v} {
        dict exists $result $key
    }] [dict get $result vsw_v] [regexp -line {^thesis, figure 3.11: more than 3.5 MHz} $output]
} -result {0 {1 1 1 1 1} 0.4 1}

test command-2.2 {recompute with a garbled ratio fails and writes nothing} -body {
    set build [file join $scratch build-4]
    lassign [bitsiz recompute --ratio wide --build $build] status output
    list $status $output [file exists $build]
} -result {1 {bitsiz recompute: Vlin ratio 'wide' is not a number} 0}

test command-2.3 {recompute without a netlist fails and writes nothing} -body {
    set build [file join $scratch build-5]
    lassign [bitsiz recompute --netlist [file join $scratch absent.spice] --build $build] \
        status output
    list $status [regexp {cannot read .*absent.spice} $output] \
        [file exists [file join $build recompute.tcl]]
} -result {1 1 0}

# signoff's run folders, from logs kept as run.out because git ignores *.log
proc runs_copy {name} {
    set copy [file join $::scratch $name]
    foreach path [glob -directory [file join $::cases signoff_runs] */*/run.out] {
        set folder [file join $copy {*}[lrange [file split $path] end-2 end-1]]
        file mkdir $folder
        file copy $path [file join $folder run.log]
    }
    return $copy
}

test command-3.1 {delays compares every corner and names the worst} -body {
    lassign [bitsiz delays --runs [runs_copy runs-whole]] status output
    list $status [regexp -line {^tt, zcd_stage1 from} $output] \
        [regexp -line {^slow_hot, zcd_stage1 from} $output] \
        [regexp -line {^worst corner for equation 3.3 and the two-limit stage: slow_hot \(ratio 1.218\)$} $output]
} -result {0 1 1 1}

test command-3.2 {delays with a run that lacks a figure fails naming it} -body {
    set copy [runs_copy runs-truncated]
    set log [file join $copy stage_delay slow_hot run.log]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set channel [open $log w]
    puts -nonewline $channel [regsub -line {^delay5_ns.*$} $text {}]
    close $channel
    lassign [bitsiz delays --runs $copy] status output
    list $status [regexp {slow_hot/run.log failed .*missing: delay5_ns} $output]
} -result {1 1}

test command-3.3 {delays with a corner's log missing fails} -body {
    set copy [runs_copy runs-missing]
    file delete [file join $copy stage_ac tt run.log]
    lassign [bitsiz delays --runs $copy] status output
    list $status [regexp {cannot read .*stage_ac/tt/run.log} $output]
} -result {1 1}

test command-3.4 {delays with no runs fails} -body {
    lassign [bitsiz delays --runs [file join $scratch nothing]] status output
    list $status [regexp {no stage_delay runs} $output]
} -result {1 1}

file delete -force $scratch
test command-4.1 {tables on a kit that is not installed fails for every process and writes no index} -body {
    set directory [file join $scratch tables-1]
    lassign [bitsiz tables --kit nokit --processes {tt ss} --directory $directory] status output
    list $status [regexp {tables failed for 2 of 2 processes} $output] \
        [regexp {no kit nokit} $output] [file exists [file join $directory index.tcl]]
} -result {1 1 1 0}

test command-4.2 {tables of a process outside the five fails} -body {
    lassign [bitsiz tables --processes {tt xx} --directory [file join $scratch tables-2]] status output
    list $status [regexp {process 'xx' is not one of tt ss ff sf fs} $output]
} -result {1 1}

test command-5.1 {fit of anything but the latch fails} -body {
    lassign [bitsiz fit stage] status output
    list $status [regexp {only 'fit latch' is known} $output]
} -result {1 1}

test command-5.2 {fit latch at two slopes fails and writes nothing} -body {
    set path [file join $scratch fits latch.tcl]
    lassign [bitsiz fit latch --points 2 --output $path] status output
    list $status [regexp {at least 3} $output] [file exists $path]
} -result {1 1 0}

test command-5.3 {fit latch refuses an unknown option} -body {
    lassign [bitsiz fit latch --slopes 5] status output
    list $status [regexp {unknown option '--slopes'} $output]
} -result {1 1}

cleanupTests
