package require Tcl 8.6

namespace eval ::bitsiz {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable libdir [file dirname [file normalize [info script]]]
}

proc ::bitsiz::options {arguments defaults} {
    if {[llength $arguments] % 2} {
        error "options must come in pairs, got '$arguments'"
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "unknown option '$key', expected one of: [join [dict keys $defaults] {, }]"
        }
        dict set options $key $value
    }
    return $options
}

foreach module {data spec cells xschem delay ngspice gmid mismatch latch zcd size} {
    source [file join $::bitsiz::libdir $module.tcl]
}

package provide bitsiz 0.1
