# Cut the lookup tests' slice out of a build of the tables:
#   tclsh tests/cases/gmid/slice.tcl ?TABLES?
lappend auto_path [file join [file dirname [file dirname [file dirname [file dirname \
    [file normalize [info script]]]]]] lib]
package require bitsiz

set source [expr {[llength $argv] ? [lindex $argv 0] : $::bitsiz::gmid::directory}]
set here [file dirname [file normalize [info script]]]
set keep {vsb {0 0.1 0.2 0.3} vds {0.2 0.3 0.4 0.5}}

foreach l {0.18 1} {
    set path [::bitsiz::gmid::path tt 27 nfet_01v8_lvt $l 1 $source]
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    set out [list "# written by tests/cases/gmid/slice.tcl from [file tail $path] of bitsiz tables"]
    set body 0
    foreach line [lrange $lines 1 end] {
        set fields [split $line \t]
        set key [lindex $fields 0]
        if {!$body && [string match "vsb\tvds\tvgs\t*" $line]} {
            lappend out $line
            set body 1
        } elseif {!$body && [dict exists $keep $key]} {
            lappend out [join [list $key {*}[dict get $keep $key]] \t]
        } elseif {!$body} {
            lappend out $line
        } elseif {[lsearch -real [dict get $keep vsb] [lindex $fields 0]] >= 0
                && [lsearch -real [dict get $keep vds] [lindex $fields 1]] >= 0} {
            lappend out $line
        }
    }
    set target [::bitsiz::gmid::path tt 27 nfet_01v8_lvt $l 1 $here]
    file mkdir [file dirname $target]
    set channel [open $target w]
    puts $channel [join $out \n]
    close $channel
    puts $target
}
