namespace eval ::bitsiz::ngspice {
    variable kit sky130A
    variable library libs.tech/combined/sky130.lib.spice
}

proc ::bitsiz::ngspice::library_path {{kit ""}} {
    variable library
    if {$kit eq ""} {
        set kit $::bitsiz::ngspice::kit
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $kit $library]
    if {![file readable $path]} {
        error "no kit $kit under PDK_ROOT ($path is missing)"
    }
    return $path
}

# One process section of the combined library, includes made absolute.
# Including the section's files takes about a second to load, where '.lib'
# on the whole library takes about eight.
proc ::bitsiz::ngspice::models {process {kit ""}} {
    set path [library_path $kit]
    set folder [file dirname $path]
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> name]} {
            set inside [expr {$name eq $process}]
            set found [expr {$found || $inside}]
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\s*\.endl} $line]} {
            set inside 0
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> file]} {
            lappend lines ".include [file join $folder [string trim $file {"'}]]"
        } elseif {[regexp -nocase {^\s*\.param\s} $line]} {
            lappend lines [string trim $line]
        }
    }
    if {!$found} {
        error "process '$process' has no section in $path"
    }
    return $lines
}

# laid out as signoff lays out a bench
proc ::bitsiz::ngspice::deck {bench args} {
    set options [::bitsiz::options $args {-corner {process tt temp 27 vdd 1.0} -params {} \
        -include {} -kit ""}]
    set corner [dict get $options -corner]
    foreach key {process temp vdd} {
        if {![dict exists $corner $key]} {
            error "corner '$corner' has no $key"
        }
    }
    set lines [split [string trimright $bench \n] \n]
    if {[llength $lines] < 2} {
        error "a bench needs a title line and a body"
    }

    set deck [list [lindex $lines 0]]
    lappend deck {*}[models [dict get $corner process] [dict get $options -kit]]
    lappend deck ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    dict for {name value} [dict get $options -params] {
        lappend deck ".param $name=$value"
    }
    foreach path [dict get $options -include] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
        lappend deck ".include [file normalize $path]"
    }
    lappend deck {*}[lrange $lines 1 end]
    return "[join $deck \n]\n"
}

proc ::bitsiz::ngspice::bench {name} {
    set path [file join $::bitsiz::root benches $name.sp]
    if {![file readable $path]} {
        error "no bench $name ($path)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# a name printed twice keeps its last value
proc ::bitsiz::ngspice::figures {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]
            && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc ::bitsiz::ngspice::errors {output} {
    lsearch -all -inline -regexp [split $output \n] {^\s*Error\M}
}

# The kit's own init sets the compatibility mode in which its models read W
# and nf as intended. Signoff runs with it too.
proc ::bitsiz::ngspice::init {{kit ""}} {
    set path [file join [file dirname [library_path $kit]] spinit]
    if {![file readable $path]} {
        error "the kit has no ngspice init at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return "${text}\nset num_threads=1\n"
}

proc ::bitsiz::ngspice::prepare {folder deck} {
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel [init]
    close $channel
}

proc ::bitsiz::ngspice::result {status output} {
    return [dict create status $status errors [errors $output] figures [figures $output] \
        output $output]
}

# jobs are folder and deck pairs, results in the same order
proc ::bitsiz::ngspice::run_all {jobs {workers ""}} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    set commands {}
    foreach job $jobs {
        lassign $job folder deck
        prepare $folder $deck
        lappend commands [list $folder {ngspice -b deck.sp}]
    }
    set results {}
    foreach outcome [commands $commands $workers] {
        lappend results [result {*}$outcome]
    }
    return $results
}

# Run commands side by side, each in its own folder, at most workers at a
# time. Each outcome is the exit status and the output, in the jobs' order.
proc ::bitsiz::ngspice::commands {jobs {workers ""}} {
    variable pending
    if {$workers eq ""} {
        set workers [cores]
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        error "workers '$workers' must be a positive integer"
    }
    set ::env(OMP_NUM_THREADS) 1

    set outcomes [lrepeat [llength $jobs] ""]
    set pending [dict create]
    set ::bitsiz::ngspice::finished {}
    set next 0
    set here [pwd]
    while {$next < [llength $jobs] || [dict size $pending]} {
        while {$next < [llength $jobs] && [dict size $pending] < $workers} {
            lassign [lindex $jobs $next] folder command
            file mkdir $folder
            cd $folder
            set channel [open "|$command 2>@1" r]
            cd $here
            fconfigure $channel -blocking 0
            dict set pending $channel [list $next ""]
            fileevent $channel readable [list ::bitsiz::ngspice::collect $channel]
            incr next
        }
        vwait ::bitsiz::ngspice::finished
        foreach run $::bitsiz::ngspice::finished {
            lassign $run index status output
            lset outcomes $index [list $status $output]
        }
        set ::bitsiz::ngspice::finished {}
    }
    return $outcomes
}

proc ::bitsiz::ngspice::collect {channel} {
    variable pending
    lassign [dict get $pending $channel] index output
    append output [read $channel]
    if {![eof $channel]} {
        dict set pending $channel [list $index $output]
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    dict unset pending $channel
    lappend ::bitsiz::ngspice::finished [list $index $status $output]
}

proc ::bitsiz::ngspice::run {folder deck} {
    lindex [run_all [list [list $folder $deck]] 1] 0
}

proc ::bitsiz::ngspice::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        return 1
    }
    return $count
}

proc ::bitsiz::ngspice::require {result names {what run}} {
    set figures [dict get $result figures]
    set missing {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] || [dict get $result status] || [llength [dict get $result errors]]} {
        set tail [join [lrange [split [string trim [dict get $result output]] \n] end-15 end] \n]
        error "$what failed (exit [dict get $result status], missing: [join $missing {, }]):\n$tail"
    }
    return [dict filter $figures script {name value} {expr {$name in $names}}]
}

# a finished run's log, as signoff leaves one in each run folder
proc ::bitsiz::ngspice::log_figures {path names} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set output [read $channel]
    close $channel
    require [result 0 $output] $names $path
}
