package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases requests]
lappend auto_path [file join $root lib]
package require bitsiz

set locked [dict create zcd [file join $root specs zcd.tcl] strongarm [file join $root specs strongarm.tcl]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bitsiz-spec-[pid]]
file delete -force $scratch
file mkdir $scratch

proc fails_naming {script fragment} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    expr {[string first $fragment $message] >= 0 ? "fails" : "wrong error: $message"}
}

proc text_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc scratch_file {text} {
    set path [file join $::scratch request-[incr ::edits].tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a locked request with one replacement in its text
proc edited {block from to} {
    set text [text_of [dict get $::locked $block]]
    if {[string first $from $text] < 0} {
        error "the $block request holds no '$from'"
    }
    scratch_file [string map [list $from $to] $text]
}

# a locked request with keys set (dotted key, value) or removed (dotted key alone)
proc variant {block args} {
    set request [::bitsiz::data::read_dict [dict get $::locked $block]]
    foreach change $args {
        lassign $change key value
        if {[llength $change] == 1} {
            dict unset request {*}[split $key .]
        } else {
            dict set request {*}[split $key .] $value
        }
    }
    set text ""
    dict for {key value} $request {
        append text [list $key $value] \n
    }
    scratch_file $text
}

test spec-1.1 {both locked requests are valid} -body {
    lmap block {zcd strongarm} {dict get [::bitsiz::spec::read [dict get $locked $block]] block}
} -result {zcd strongarm}

test spec-1.2 {the request comes back as written} -body {
    set request [::bitsiz::spec::read [dict get $locked zcd]]
    list [dict get $request supply_v stretch] [dict get $request slope_v_per_ms min] \
        [dict get $request bias bits]
} -result {0.8 0.3393 6}

test spec-1.3 {leading comment lines are skipped} -body {
    set path [scratch_file "# ZCD request\n\n# second comment\n[text_of [dict get $locked zcd]]"]
    dict get [::bitsiz::spec::read $path] vcm_v
} -result 0.65

test spec-1.4 {a fault names the file} -body {
    set path [variant zcd {vcm_v high}]
    fails_naming {::bitsiz::spec::read $path} "$path: vcm_v"
} -result fails

test spec-2.1 {a missing file fails naming it} -body {
    fails_naming {::bitsiz::spec::read [file join $scratch none.tcl]} "cannot read [file join $scratch none.tcl]"
} -result fails

test spec-2.2 {a file of odd word count fails naming it} -body {
    fails_naming {::bitsiz::spec::read [file join $cases odd.tcl]} "[file join $cases odd.tcl] does not hold a dict"
} -result fails

test spec-2.3 {a file with unbalanced braces fails naming it} -body {
    fails_naming {::bitsiz::spec::read [file join $cases unbalanced.tcl]} \
        "[file join $cases unbalanced.tcl] does not hold a dict"
} -result fails

test spec-2.4 {a folder is not a request} -body {
    fails_naming {::bitsiz::spec::read $scratch} "cannot read $scratch"
} -result fails

test spec-3.1 {an unknown key fails naming it} -body {
    fails_naming {::bitsiz::spec::read [variant zcd {colour red}]} "unknown key 'colour'"
} -result fails

test spec-3.2 {an unknown sub-key fails naming it} -body {
    fails_naming {::bitsiz::spec::read [variant zcd {supply_v.lowest 0.9}]} "unknown key 'supply_v.lowest'"
} -result fails

test spec-3.3 {a missing key fails naming it} -body {
    fails_naming {::bitsiz::spec::read [variant zcd dispersion_ns]} "missing key 'dispersion_ns'"
} -result fails

test spec-3.4 {a missing sub-key fails naming it} -body {
    fails_naming {::bitsiz::spec::read [variant zcd supply_v.stretch]} "missing key 'supply_v.stretch'"
} -result fails

test spec-3.5 {a request without a block fails naming the key} -body {
    fails_naming {::bitsiz::spec::read [variant zcd block]} "missing key 'block'"
} -result fails

test spec-3.6 {a non-numeric value fails naming its key} -body {
    fails_naming {::bitsiz::spec::read [variant zcd {slope_v_per_ms.min slow}]} "slope_v_per_ms.min 'slow' is not a number"
} -result fails

test spec-3.7 {words Tcl would read as numbers are refused} -body {
    lmap value {0x10 Inf NaN {1.0 }} {
        fails_naming {::bitsiz::spec::read [variant zcd [list current_ua $value]]} "current_ua '$value' is not a number"
    }
} -result {fails fails fails fails}

test spec-3.8 {an integer key refuses a fraction} -body {
    fails_naming {::bitsiz::spec::read [variant zcd {bias.bits 6.0}]} "bias.bits '6.0' is not an integer"
} -result fails

test spec-3.9 {a group given as a bare number fails naming it} -body {
    fails_naming {::bitsiz::spec::read [variant zcd {gain_db 60}]} "gain_db '60' is not a dict"
} -result fails

test spec-3.10 {a key given twice fails naming it} -body {
    fails_naming {::bitsiz::spec::read [edited zcd "vcm_v 0.65\n" "vcm_v 0.65\nvcm_v 0.6\n"]} "key 'vcm_v' is given twice"
} -result fails

test spec-3.11 {a sub-key given twice fails naming it} -body {
    fails_naming {::bitsiz::spec::read [edited zcd "low 0.95" "low 0.95 low 0.9"]} "key 'supply_v.low' is given twice"
} -result fails

test spec-3.12 {a leading zero is read as decimal} -body {
    dict get [::bitsiz::spec::read [variant zcd {current_ua 08}]] current_ua
} -result 08

test spec-4.1 {the block must be zcd or strongarm} -body {
    fails_naming {::bitsiz::spec::read [variant zcd {block sar}]} "block 'sar' is not one of zcd, strongarm"
} -result fails

test spec-4.2 {the ZCD's keys under block strongarm fail naming a ZCD key} -body {
    fails_naming {::bitsiz::spec::read [variant zcd {block strongarm}]} "unknown key 'slope_v_per_ms'"
} -result fails

test spec-4.3 {the StrongARM's keys under block zcd fail naming a StrongARM key} -body {
    fails_naming {::bitsiz::spec::read [variant strongarm {block zcd}]} "unknown key 'input_mv'"
} -result fails

test spec-4.4 {the StrongARM has no stretch supply} -body {
    fails_naming {::bitsiz::spec::read [variant strongarm {supply_v.stretch 0.8}]} "unknown key 'supply_v.stretch'"
} -result fails

test spec-4.5 {the StrongARM without its decision time fails} -body {
    fails_naming {::bitsiz::spec::read [variant strongarm decision_time_ns]} "missing key 'decision_time_ns'"
} -result fails

test spec-5.1 {process sky130A is taken} -body {
    lmap block {zcd strongarm} {dict get [::bitsiz::spec::read [variant $block {process sky130A}]] process}
} -result {sky130A sky130A}

test spec-5.2 {a kit that is not on this machine fails naming process} -body {
    fails_naming {::bitsiz::spec::read [variant zcd {process nokit}]} "process 'nokit'"
} -result fails

# keys against each other, each just met and just broken
test spec-6.1 {a slope minimum just below the maximum is taken} -body {
    dict get [::bitsiz::spec::read [variant zcd {slope_v_per_ms.min 33.92}]] slope_v_per_ms min
} -result 33.92

test spec-6.2 {a slope minimum equal to the maximum fails naming it} -body {
    fails_naming {::bitsiz::spec::read [variant zcd {slope_v_per_ms.min 33.93}]} \
        "slope_v_per_ms.min 33.93 must be below slope_v_per_ms.max 33.93"
} -result fails

test spec-6.3 {a slope minimum above the maximum fails naming it} -body {
    fails_naming {::bitsiz::spec::read [variant zcd {slope_v_per_ms.min 33.93} {slope_v_per_ms.max 0.3393}]} \
        "slope_v_per_ms.min 33.93 must be below"
} -result fails

test spec-6.4 {a low supply above the nominal fails naming it} -body {
    fails_naming {::bitsiz::spec::read [variant zcd {supply_v.low 1.02}]} "supply_v.low 1.02 must be below supply_v.nominal"
} -result fails

test spec-6.5 {a stretch supply equal to the low supply fails naming it} -body {
    fails_naming {::bitsiz::spec::read [variant zcd {supply_v.stretch 0.95}]} "supply_v.stretch 0.95 must be below supply_v.low"
} -result fails

test spec-6.6 {a high supply equal to the nominal fails naming it} -body {
    fails_naming {::bitsiz::spec::read [variant zcd {supply_v.high 1.0}]} "supply_v.nominal 1.0 must be below supply_v.high 1.0"
} -result fails

test spec-6.7 {supplies just in order are taken} -body {
    set request [::bitsiz::spec::read [variant zcd {supply_v.stretch 0.949} {supply_v.low 0.95} {supply_v.high 1.001}]]
    dict get $request supply_v
} -result {nominal 1.0 low 0.95 high 1.001 stretch 0.949}

test spec-6.8 {a StrongARM low supply above the nominal fails naming it} -body {
    fails_naming {::bitsiz::spec::read [variant strongarm {supply_v.low 1.01}]} "supply_v.low 1.01 must be below supply_v.nominal"
} -result fails

test spec-6.9 {vcm_v equal to the stretch supply fails naming it} -body {
    fails_naming {::bitsiz::spec::read [variant zcd {vcm_v 0.8}]} "vcm_v 0.8 must be below supply_v.stretch 0.8"
} -result fails

test spec-6.10 {vcm_v just below the stretch supply is taken} -body {
    dict get [::bitsiz::spec::read [variant zcd {vcm_v 0.799}]] vcm_v
} -result 0.799

test spec-6.11 {StrongARM vcm_v equal to the low supply fails naming it} -body {
    fails_naming {::bitsiz::spec::read [variant strongarm {vcm_v 0.95}]} "vcm_v 0.95 must be below supply_v.low 0.95"
} -result fails

test spec-6.12 {vcm_v above every supply fails naming it} -body {
    fails_naming {::bitsiz::spec::read [variant strongarm {vcm_v 1.4}]} "vcm_v 1.4 must be below"
} -result fails

test spec-6.13 {temp_c.min equal to temp_c.max fails naming it} -body {
    fails_naming {::bitsiz::spec::read [variant zcd {temp_c.min 27} {temp_c.max 27}]} "temp_c.min 27 must be below temp_c.max 27"
} -result fails

test spec-6.14 {StrongARM temp_c.min equal to temp_c.max fails naming it} -body {
    fails_naming {::bitsiz::spec::read [variant strongarm {temp_c.min 27} {temp_c.max 27}]} "temp_c.min 27 must be below"
} -result fails

test spec-6.15 {gain_db.min equal to gain_db.stretch is taken} -body {
    dict get [::bitsiz::spec::read [variant zcd {gain_db.min 80}]] gain_db
} -result {min 80 stretch 80}

test spec-6.16 {gain_db.min above gain_db.stretch fails naming it} -body {
    fails_naming {::bitsiz::spec::read [variant zcd {gain_db.min 80.5}]} "gain_db.min 80.5 must not be above gain_db.stretch 80"
} -result fails

# Ranges, every key at both ends. A value just inside an end is read from a
# whole request, with the keys ordered against it moved out of its way; a
# value just past is refused naming the key; the end itself is inside.
set orders {
    zcd {
        {vcm_v supply_v.stretch supply_v.low supply_v.nominal supply_v.high}
        {slope_v_per_ms.min slope_v_per_ms.max}
        {temp_c.min temp_c.max}
        {gain_db.min gain_db.stretch}
    }
    strongarm {
        {vcm_v supply_v.low supply_v.nominal supply_v.high}
        {temp_c.min temp_c.max}
    }
}

proc range_of {block key} {
    dict get $::bitsiz::spec::ranges $block $key
}

proc nudge {end direction integer} {
    if {$integer eq "integer"} {
        return [expr {$end + $direction}]
    }
    set step [expr {$end == 0 ? 1e-3 : abs($end) * 1e-3}]
    format %.10g [expr {$end + $direction * $step}]
}

# each neighbour in the key's order that is now out of order is moved
# halfway between its neighbour and its own end
proc ordered_changes {block key value} {
    set changes [list [list $key $value]]
    foreach order [dict get $::orders $block] {
        set index [lsearch -exact $order $key]
        if {$index < 0} {
            continue
        }
        set request [::bitsiz::data::read_dict [dict get $::locked $block]]
        set values [lmap name $order {dict get $request {*}[split $name .]}]
        lset values $index $value
        for {set other [expr {$index - 1}]} {$other >= 0} {incr other -1} {
            set above [lindex $values $other+1]
            if {[lindex $values $other] >= $above} {
                set least [lindex [range_of $block [lindex $order $other]] 0]
                lset values $other [format %.10g [expr {($least + $above) / 2.0}]]
                lappend changes [list [lindex $order $other] [lindex $values $other]]
            }
        }
        for {set other [expr {$index + 1}]} {$other < [llength $order]} {incr other} {
            set below [lindex $values $other-1]
            if {[lindex $values $other] <= $below} {
                set greatest [lindex [range_of $block [lindex $order $other]] 1]
                lset values $other [format %.10g [expr {($below + $greatest) / 2.0}]]
                lappend changes [list [lindex $order $other] [lindex $values $other]]
            }
        }
    }
    return $changes
}

set number 0
foreach block {zcd strongarm} {
    foreach key [::bitsiz::spec::keys $block] {
        lassign [range_of $block $key] least greatest integer
        foreach {end inward} [list $least 1 $greatest -1] {
            set inside [expr {$integer eq "integer" ? $end : [nudge $end $inward $integer]}]
            set past [nudge $end [expr {-$inward}] $integer]
            test spec-7.[incr number] "$block $key: $inside is taken, $past is refused, $end is inside" -body {
                set request [::bitsiz::spec::read [variant $block {*}[ordered_changes $block $key $inside]]]
                list [expr {[dict get $request {*}[split $key .]] == $inside}] \
                    [fails_naming {::bitsiz::spec::read [variant $block [list $key $past]]} "$key $past is outside"] \
                    [expr {[::bitsiz::spec::check_value $block $key $end] == $end}]
            } -result {1 fails 1}
        }
    }
}

test spec-7.0 {every key of both blocks has its range cases} -body {
    list $number [llength [::bitsiz::spec::keys zcd]] [llength [::bitsiz::spec::keys strongarm]]
} -result {66 20 13}

# bitsiz check as a command, run from an empty folder so that any file it wrote would show
proc bitsiz_check {folder args} {
    set here [pwd]
    cd $folder
    set status [catch {exec [info nameofexecutable] [file join $::root bin bitsiz] check {*}$args} output]
    cd $here
    regsub {\n?child process exited abnormally$} $output {} output
    list $status $output
}

proc check_run {request} {
    set folder [file join $::scratch run-[incr ::runs]]
    file mkdir $folder
    set beside [lsort [glob -nocomplain -directory [file dirname $request] *]]
    set stamps [lmap path $beside {file mtime $path}]
    set result [bitsiz_check $folder $request]
    set after [lsort [glob -nocomplain -directory [file dirname $request] *]]
    lappend result [glob -nocomplain -directory $folder *] \
        [expr {$after eq $beside && [lmap path $after {file mtime $path}] eq $stamps}]
}

test spec-8.1 {bitsiz check takes the ZCD request and writes nothing} -body {
    set path [file join $scratch locked zcd.tcl]
    file mkdir [file dirname $path]
    file copy [dict get $locked zcd] $path
    check_run $path
} -match glob -result {0 {*/locked/zcd.tcl: a valid request of block zcd} {} 1}

test spec-8.2 {bitsiz check on specs/zcd.tcl} -body {
    bitsiz_check $root specs/zcd.tcl
} -result {0 {specs/zcd.tcl: a valid request of block zcd}}

test spec-8.3 {bitsiz check of a degenerate slope range exits 1 naming the key and writes nothing} -body {
    set path [variant zcd {slope_v_per_ms.min 33.93}]
    lassign [check_run $path] status output made unchanged
    list $status [regexp {^bitsiz check: .*: slope_v_per_ms.min 33.93 must be below} $output] $made $unchanged
} -result {1 1 {} 1}

test spec-8.4 {bitsiz check of a missing file exits 1 naming it} -body {
    lassign [check_run [file join $scratch none.tcl]] status output made unchanged
    list $status $output $made $unchanged
} -result [list 1 "bitsiz check: cannot read [file join $scratch none.tcl]" {} 1]

test spec-8.5 {bitsiz check wants exactly one request} -body {
    list [bitsiz_check $scratch] [bitsiz_check $scratch [dict get $locked zcd] [dict get $locked zcd]]
} -result {{1 {bitsiz check: usage: bitsiz check REQUEST}} {1 {bitsiz check: usage: bitsiz check REQUEST}}}

file delete -force $scratch
cleanupTests
