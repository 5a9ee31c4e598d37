package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require bitsiz
namespace path ::bitsiz::gmid

set slice [file join $here cases gmid]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bitsiz-gmid-[pid]]
file delete -force $scratch
file mkdir $scratch

proc fails_naming {script word} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    expr {[string first $word $message] >= 0 ? 1 : $message}
}

proc slice_lines {l} {
    set channel [open [path tt 27 nfet_01v8_lvt $l 1 $::slice] r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

# a copy of the long-channel slice with its lines changed by a script
proc altered {name script} {
    set lines [slice_lines 1]
    set lines [apply [list lines $script] $lines]
    set path [file join $::scratch $name.tsv]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc first_row {lines} {
    expr {[lsearch -glob $lines "vsb\tvds\tvgs\t*"] + 1}
}

set long [table nfet_01v8_lvt 1 1 tt 27 $slice]
set short [table nfet_01v8_lvt 0.18 1 tt 27 $slice]

# stored figures of one grid point of the long-channel slice
proc stored {vsb vds vgs} {
    foreach line [slice_lines 1] {
        set fields [split $line \t]
        if {[llength $fields] == 12 && [string is double -strict [lindex $fields 0]]
                && abs([lindex $fields 0] - $vsb) < 1e-9 && abs([lindex $fields 1] - $vds) < 1e-9
                && abs([lindex $fields 2] - $vgs) < 1e-9} {
            return [lrange $fields 3 end]
        }
    }
    error "no point $vsb $vds $vgs"
}

# the least top current of the curves about VDS 0.3 V and VSB 0 V
proc least_top {table} {
    set tops {}
    foreach bulk {0 1 2 3} {
        foreach drain {0 1 2 3} {
            lappend tops [list [lindex [curve $table $bulk $drain id] end] "$bulk $drain"]
        }
    }
    lindex [least $tops] 0
}

test gmid-1.1 {the slice's header and grid are read} -body {
    list [dict get $long device] [dict get $long l_um] [dict get $long w_um] \
        [llength [dict get $long vsb]] [llength [dict get $long vds]] [llength [dict get $long vgs]]
} -result {nfet_01v8_lvt 1 1 4 4 106}

test gmid-1.2 {a missing table fails} -body {
    fails_naming {read_table [file join $scratch none.tsv]} "no table"
} -result 1

test gmid-1.3 {a garbled number fails with its line number} -body {
    set path [altered garbled {
        set row [expr {[first_row $lines] + 40}]
        lset lines $row [string map {e- x-} [lindex $lines $row]]
        return $lines
    }]
    set row [expr {[first_row [slice_lines 1]] + 41}]
    fails_naming {read_table $path} "garbled.tsv:$row:"
} -result 1

test gmid-1.4 {a truncated table fails} -body {
    set path [altered truncated {lrange $lines 0 end-10}]
    fails_naming {read_table $path} "truncated after line"
} -result 1

test gmid-1.5 {rows out of order fail as off the grid} -body {
    set path [altered swapped {
        set row [first_row $lines]
        set first [lindex $lines $row]
        lset lines $row [lindex $lines $row+1]
        lset lines $row+1 $first
        return $lines
    }]
    fails_naming {read_table $path} "off the grid"
} -result 1

test gmid-1.6 {a row short of a field fails} -body {
    set path [altered short {
        set row [expr {[first_row $lines] + 5}]
        lset lines $row [join [lrange [split [lindex $lines $row] \t] 0 end-1] \t]
        return $lines
    }]
    fails_naming {read_table $path} "11 fields, expected 12"
} -result 1

test gmid-1.7 {a row beyond the grid fails} -body {
    set path [altered long {linsert $lines end [lindex $lines end]}]
    fails_naming {read_table $path} "beyond"
} -result 1

test gmid-1.8 {a table without its column line fails} -body {
    set path [altered headless {lreplace $lines [first_row $lines]-1 [first_row $lines]-1}]
    fails_naming {read_table $path} "a row comes before the column line"
} -result 1

test gmid-1.9 {a header without a length fails} -body {
    set path [altered nolength {lsearch -all -inline -not -glob $lines "l_um*"}]
    fails_naming {read_table $path} "the header has no l_um"
} -result 1

test gmid-1.10 {a garbled grid value fails with its line number} -body {
    set path [altered badgrid {
        set row [lsearch -glob $lines "vds\t*"]
        lset lines $row "vds\t0.2\tx\t0.4\t0.5"
        return $lines
    }]
    fails_naming {read_table $path} "badgrid.tsv:[expr {[lsearch -glob [slice_lines 1] "vds\t*"] + 1}]:"
} -result 1

test gmid-1.11 {a grid that does not rise fails} -body {
    set path [altered falling {
        set row [lsearch -glob $lines "vsb\t0*"]
        lset lines $row "vsb\t0\t0.2\t0.1\t0.3"
        return $lines
    }]
    fails_naming {read_table $path} "the vsb axis does not rise at 0.1"
} -result 1

test gmid-1.12 {a table filed under another length fails} -body {
    set folder [file join $scratch misfiled]
    set target [path tt 27 nfet_01v8_lvt 0.18 1 $folder]
    file mkdir [file dirname $target]
    file copy [path tt 27 nfet_01v8_lvt 1 1 $slice] $target
    fails_naming {table nfet_01v8_lvt 0.18 1 tt 27 $folder} "holds l_um 1, expected 0.18"
} -result 1

test gmid-2.1 {a length without a table fails and names the table's lengths} -body {
    fails_naming {table nfet_01v8_lvt 0.3 1 tt 27 $slice} "the tables hold L 0.15 0.18 0.25 0.5 1 1.5 2"
} -result 1

test gmid-2.2 {a pfet length just under 0.35 um fails} -body {
    fails_naming {table pfet_01v8_lvt 0.34 1 tt 27 $slice} "under its least length, 0.35 um"
} -result 1

test gmid-2.3 {a pfet length of 0.35 um passes the length check} -body {
    fails_naming {table pfet_01v8_lvt 0.35 1 tt 27 $slice} "no table"
} -result 1

test gmid-2.4 {a width without a table fails} -body {
    fails_naming {table nfet_01v8_lvt 1 2 tt 27 $slice} "no table at W 2 um"
} -result 1

test gmid-2.5 {a device without tables fails} -body {
    fails_naming {table nfet_01v8 1 1 tt 27 $slice} "no tables of device 'nfet_01v8'"
} -result 1

test gmid-3.1 {a grid point returns its stored figures} -body {
    set point [lookup $long -vgs 0.45 -vds 0.3 -vsb 0.1]
    set worst 0.0
    foreach column $::bitsiz::gmid::columns value [stored 0.1 0.3 0.45] {
        set worst [expr {max($worst, abs([dict get $point $column] / $value - 1))}]
    }
    expr {$worst < 1e-9}
} -result 1

test gmid-3.2 {between two gate steps the current lies between theirs} -body {
    set low [lindex [stored 0 0.3 0.44] 0]
    set high [lindex [stored 0 0.3 0.45] 0]
    set middle [dict get [lookup $long -vgs 0.445 -vds 0.3 -vsb 0] id]
    expr {$low < $middle && $middle < $high}
} -result 1

test gmid-3.3 {a density gives back the gate voltage that set it} -body {
    set point [lookup $long -vgs 0.437 -vds 0.33 -vsb 0.17]
    set again [lookup $long -density [dict get $point density] -vds 0.33 -vsb 0.17]
    list [expr {abs([dict get $again vgs] - 0.437) < 1e-5}] \
        [expr {abs([dict get $again gm] / [dict get $point gm] - 1) < 1e-4}]
} -result {1 1}

test gmid-3.4 {VDS at either end of the grid passes} -body {
    list [dict exists [lookup $long -vgs 0.4 -vds 0.2] id] [dict exists [lookup $long -vgs 0.4 -vds 0.5] id]
} -result {1 1}

test gmid-3.5 {VDS just under the grid fails and names the range} -body {
    fails_naming {lookup $long -vgs 0.4 -vds 0.199} "VDS 0.199 V is off the table's grid, 0.2 to 0.5 V"
} -result 1

test gmid-3.6 {VDS just over the grid fails} -body {
    fails_naming {lookup $long -vgs 0.4 -vds 0.501} "VDS 0.501 V is off the table's grid"
} -result 1

test gmid-3.7 {VSB under zero and just over the grid fail} -body {
    list [fails_naming {lookup $long -vgs 0.4 -vds 0.3 -vsb -0.001} "VSB -0.001 V is off"] \
        [fails_naming {lookup $long -vgs 0.4 -vds 0.3 -vsb 0.301} "VSB 0.301 V is off the table's grid, 0 to 0.3 V"] \
        [dict exists [lookup $long -vgs 0.4 -vds 0.3 -vsb 0.3] id]
} -result {1 1 1}

test gmid-3.8 {a density just above the sweep fails, just under it passes} -body {
    set top [least_top $long]
    list [fails_naming {lookup $long -density [expr {$top * 1.001}] -vds 0.3} "is above the table's grid curve"] \
        [dict exists [lookup $long -density [expr {$top * 0.999}] -vds 0.3] vgs]
} -result {1 1}

test gmid-3.9 {a density under the leakage floor fails} -body {
    fails_naming {lookup $long -density 1e-20 -vds 0.3} "is below the table's grid curve"
} -result 1

test gmid-3.10 {a gm/ID above the greatest fails, one under it is met} -body {
    set greatest [lindex [greatest_gmid $long 0.3 0] 0]
    list [fails_naming {lookup $long -gmid [expr {$greatest + 0.5}] -vds 0.3} "per V is above"] \
        [format %.6f [dict get [lookup $long -gmid 25 -vds 0.33 -vsb 0.05] gmid]]
} -result {1 25.000000}

test gmid-3.11 {exactly one bias figure, and a number} -body {
    list [fails_naming {lookup $long -vds 0.3} "exactly one"] \
        [fails_naming {lookup $long -vgs 0.4 -density 1e-7 -vds 0.3} "exactly one"] \
        [fails_naming {lookup $long -vgs x -vds 0.3} "-vgs 'x' is not a number"] \
        [fails_naming {lookup $long -vgs 1.06 -vds 0.3} "VGS 1.06 V is off"]
} -result {1 1 1 1}

test gmid-3.12 {a diode sits with its drain at its gate} -body {
    set point [diode $long 1e-7]
    list [expr {abs([dict get $point vgs] - [dict get $point vds]) < 1e-5}] \
        [expr {abs([dict get $point id] / 1e-7 - 1) < 1e-6}]
} -result {1 1}

test gmid-3.13 {a diode that has not settled in the count fails} -body {
    set saved $::bitsiz::gmid::settings
    dict set ::bitsiz::gmid::settings settle_iterations 1
    set outcome [fails_naming {diode $long 1e-7} "did not settle in 1 steps"]
    set ::bitsiz::gmid::settings $saved
    set outcome
} -result 1

test gmid-4.1 {greatest picks the greatest in either order} -body {
    list [greatest {{1.0 a} {3.0 b} {2.0 c}}] [greatest {{2.0 c} {3.0 b} {1.0 a}}]
} -result {{3.0 b} {3.0 b}}

test gmid-4.2 {least picks the least in either order} -body {
    list [least {{3.0 a} {1.0 b} {2.0 c}}] [least {{2.0 c} {1.0 b} {3.0 a}}]
} -result {{1.0 b} {1.0 b}}

test gmid-4.3 {nothing to pick fails} -body {
    list [fails_naming {greatest {}} "nothing"] [fails_naming {least {}} "nothing"]
} -result {1 1}

# the greatest gm/ID is 1/(n UT), with n read off the same sweep's
# steepest decade of current
test gmid-5.1 {greatest gm/ID of nfet_01v8_lvt at tt, 27 C against 1/(n UT)} -body {
    set results {}
    foreach table [list $long $short] {
        set factor [slope_factor $table 1 0]
        set expected [expr {1.0 / ([dict get $factor n] * [dict get $factor ut])}]
        set greatest [lindex [greatest_gmid $table 0.3 0] 0]
        puts [format "L %s um: n %.3f, 1/(n UT) %.2f per V, greatest gm/ID %.2f per V" \
            [dict get $table l_um] [dict get $factor n] $expected $greatest]
        lappend results [expr {[dict get $factor n] > 1.0 && [dict get $factor n] < 2.0}] \
            [expr {abs($greatest / $expected - 1) < 0.05}]
    }
    set results
} -result {1 1 1 1}

test gmid-5.2 {the thermal voltage at 27 C} -body {
    format %.2f [expr {[thermal_voltage 27] * 1e3}]
} -result 25.86

test gmid-6.1 {a process's deck holds every geometry and every sweep} -body {
    set deck [split [deck tt] \n]
    list [llength [lsearch -all -regexp $deck {^x\d+ }]] [llength [geometries]] \
        [llength [lsearch -all -glob $deck "dc vg 0 1.05 0.01 vb 0 -0.5 -0.1"]] \
        [llength [lsearch -all -glob $deck "write raw_*"]] \
        [lsearch -all -inline -glob $deck "option temp=*"]
} -result {39 39 42 42 {{option temp=-40} {option temp=27} {option temp=85}}}

test gmid-6.2 {every length of the sizes has a table} -body {
    set sizes [::bitsiz::cells::read_sizes [file join [file dirname $here] designs zcd sizes.tcl]]
    set missing {}
    dict for {cell devices} $sizes {
        dict for {role size} $devices {
            if {[catch {dict get $size model} model] || $model ni [dict keys $::bitsiz::gmid::lengths]} {
                continue
            }
            if {[lsearch -real [dict get $::bitsiz::gmid::lengths $model] [dict get $size l_um]] < 0} {
                lappend missing "$cell $role"
            }
        }
    }
    set missing
} -result {}

test gmid-6.3 {a kit that is not installed fails} -body {
    fails_naming {deck tt nokit} "no kit nokit"
} -result 1

test gmid-6.4 {a process outside the five fails} -body {
    list [fails_naming {build xx -directory $scratch} "process 'xx'"] \
        [fails_naming {build_all -directory $scratch -processes {tt xx}} "process 'xx'"]
} -result {1 1}

proc raw_file {name names points bytes {binary 1}} {
    set path [file join $::scratch $name.raw]
    set channel [open $path wb]
    puts -nonewline $channel "Title: test\nNo. Variables: [expr {[llength $names] + 1}]\n"
    puts -nonewline $channel "No. Points: $points\nVariables:\n\t0\tv(v-sweep)\tvoltage\n"
    set index 0
    foreach name $names {
        puts -nonewline $channel "\t[incr index]\t$name\tnotype\n"
    }
    if {$binary} {
        puts -nonewline $channel "Binary:\n"
    }
    puts -nonewline $channel [binary format q* [lrepeat [expr {$bytes / 8}] 1.5]]
    close $channel
    return $path
}

set two {@m.x1.msky130_fd_pr__nfet_01v8_lvt[id] @m.x1.msky130_fd_pr__nfet_01v8_lvt[gm]}

test gmid-6.5 {a whole rawfile is read} -body {
    llength [read_raw [raw_file whole [list i([lindex $two 0]) v([lindex $two 1])] 4 96] $two 4]
} -result 12

test gmid-6.6 {a truncated rawfile fails} -body {
    fails_naming {read_raw [raw_file cut $two 4 88] $two 4} "truncated, 88 bytes of 96"
} -result 1

test gmid-6.7 {a rawfile of another count of points fails} -body {
    fails_naming {read_raw [raw_file other $two 5 120] $two 4} "holds '5' points, expected 4"
} -result 1

test gmid-6.8 {a rawfile without its binary mark fails} -body {
    list [fails_naming {read_raw [raw_file text $two 4 96 0] $two 4} "not a binary rawfile"] \
        [fails_naming {read_raw [file join $scratch none.raw] $two 4} "ngspice wrote no"]
} -result {1 1}

test gmid-6.9 {a rawfile with its figures in another order fails} -body {
    fails_naming {read_raw [raw_file swapped [lreverse $two] 4 96] $two 4} \
        "variable 1 is '@m.x1.msky130_fd_pr__nfet_01v8_lvt\[gm\]'"
} -result 1

test gmid-6.10 {a rawfile short of a figure fails} -body {
    fails_naming {read_raw [raw_file fewer [lrange $two 0 0] 4 64] $two 4} "variable 2 is ''"
} -result 1

file delete -force $scratch
cleanupTests
