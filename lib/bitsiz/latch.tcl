namespace eval ::bitsiz::latch {
    # supply at each process, as the sign-off corners have it
    variable supplies {tt 1.0 ss 0.95 ff 1.05 sf 1.0 fs 1.0}
    variable points 5
    variable path [file join $::bitsiz::root build fits latch.tcl]
    variable kind "bitsiz latch fit 1"

    # a slope this close outside the range is read at its end
    variable slack 1e-6
}

proc ::bitsiz::latch::corners {} {
    variable supplies
    set corners {}
    foreach process $::bitsiz::gmid::processes {
        foreach temp $::bitsiz::gmid::temperatures {
            lappend corners [dict create process $process temp $temp \
                vdd [dict get $supplies $process]]
        }
    }
    return $corners
}

# the fire bench at more slopes than sign-off's two
proc ::bitsiz::latch::fire_deck {corner netlists count} {
    set bench [::bitsiz::ngspice::bench latch_fire]
    if {![regsub -line {^\.param points=\d+$} $bench ".param points=$count" bench]} {
        error "latch_fire has no '.param points=N' line"
    }
    ::bitsiz::ngspice::deck $bench -corner $corner -include $netlists
}

proc ::bitsiz::latch::current_deck {corner netlist} {
    ::bitsiz::ngspice::deck [::bitsiz::ngspice::bench latch_current] -corner $corner \
        -include [list $netlist]
}

# Figures of one corner from its two runs. A wrong decision at any slope
# fails the fit, as it fails the bench.
proc ::bitsiz::latch::corner_fit {corner fire current count} {
    set label "[dict get $corner process] [dict get $corner temp] C"
    set names {chain_gain_db}
    for {set n 1} {$n <= $count} {incr n} {
        lappend names slope${n}_v_per_us delay${n}_ns early${n}_frac end${n}_frac
    }
    set figures [::bitsiz::ngspice::require $fire $names "latch_fire at $label"]
    set slopes {}
    set delays {}
    for {set n 1} {$n <= $count} {incr n} {
        if {[dict get $figures early${n}_frac] > 0.1 || [dict get $figures end${n}_frac] < 0.9} {
            error "latch_fire at $label: wrong decision at slope $n\
                (early [dict get $figures early${n}_frac], end [dict get $figures end${n}_frac])"
        }
        lappend slopes [expr {[dict get $figures slope${n}_v_per_us] * 1e6}]
        lappend delays [expr {[dict get $figures delay${n}_ns] * 1e-9}]
    }
    set idd [dict get [::bitsiz::ngspice::require $current {idd_ua} "latch_current at $label"] idd_ua]
    return [dict merge $corner [dict create chain_gain_db [dict get $figures chain_gain_db] \
        slopes $slopes delays $delays idd_ua $idd]]
}

# Run both benches at every table corner, one ngspice process each, and
# write the fit file.
proc ::bitsiz::latch::fit {args} {
    variable points
    variable path
    variable kind
    set options [::bitsiz::options $args [dict create \
        -stage [file join $::bitsiz::root build netlist zcd_stage1.spice] \
        -latch [file join $::bitsiz::root build netlist zcd_latch.spice] \
        -output $path -runs [file join $::bitsiz::root build runs fit_latch] \
        -points $points -workers "" -corners ""]]
    dict with options {}
    if {![string is integer -strict ${-points}] || ${-points} < 3} {
        error "points '${-points}' must be an integer of at least 3"
    }
    foreach netlist [list ${-stage} ${-latch}] {
        if {![file readable $netlist]} {
            error "no netlist $netlist; run 'make views' first"
        }
    }
    set corners [expr {${-corners} eq "" ? [corners] : ${-corners}}]

    set jobs {}
    foreach corner $corners {
        set name [dict get $corner process]_[dict get $corner temp]
        lappend jobs [list [file join ${-runs} fire_$name] \
            [fire_deck $corner [list ${-stage} ${-latch}] ${-points}]]
        lappend jobs [list [file join ${-runs} current_$name] [current_deck $corner ${-latch}]]
    }
    set results [::bitsiz::ngspice::run_all $jobs ${-workers}]

    set fits {}
    foreach corner $corners {fire current} $results {
        lappend fits [corner_fit $corner $fire $current ${-points}]
    }

    file mkdir [file dirname ${-output}]
    set channel [open ${-output} w]
    puts $channel "# written by bitsiz fit latch from [file tail ${-latch}] and [file tail ${-stage}]"
    puts $channel [list kind $kind]
    puts $channel [list points ${-points}]
    puts $channel "corners \{"
    foreach corner $fits {
        puts $channel "    [list $corner]"
    }
    puts $channel "\}"
    close $channel
    return ${-output}
}

proc ::bitsiz::latch::positive_list {label values} {
    foreach value $values {
        if {![string is double -strict $value] || $value <= 0} {
            error "$label holds '$value', not a positive number"
        }
    }
}

# Read and check a fit file. Anything missing or out of order fails here,
# not at the first lookup.
proc ::bitsiz::latch::read {{file ""}} {
    variable path
    variable kind
    if {$file eq ""} {
        set file $path
    }
    if {![file readable $file]} {
        error "no latch fit $file; run 'bitsiz fit latch'"
    }
    set fit [::bitsiz::data::read_dict $file]
    if {![dict exists $fit kind] || [dict get $fit kind] ne $kind} {
        error "$file is not a latch fit (kind '[expr {[dict exists $fit kind] ? [dict get $fit kind] : ""}]')"
    }
    if {![dict exists $fit corners] || [llength [dict get $fit corners]] == 0} {
        error "$file holds no corners"
    }
    set seen {}
    foreach corner [dict get $fit corners] {
        if {[catch {dict size $corner}]} {
            error "$file: a corner entry is not a dict"
        }
        foreach key {process temp vdd slopes delays idd_ua} {
            if {![dict exists $corner $key]} {
                error "$file: a corner has no $key"
            }
        }
        set label "$file [dict get $corner process] [dict get $corner temp] C"
        set key [list [dict get $corner process] [dict get $corner temp]]
        if {$key in $seen} {
            error "$label appears twice"
        }
        lappend seen $key
        set slopes [dict get $corner slopes]
        set delays [dict get $corner delays]
        if {[llength $slopes] < 3 || [llength $slopes] != [llength $delays]} {
            error "$label: [llength $slopes] slopes and [llength $delays] delays, need at least 3 of each"
        }
        positive_list "$label slopes" $slopes
        positive_list "$label delays" $delays
        positive_list "$label idd_ua" [list [dict get $corner idd_ua]]
        foreach low [lrange $slopes 0 end-1] high [lrange $slopes 1 end] {
            if {$high <= $low} {
                error "$label: slopes do not rise ($low then $high)"
            }
        }
    }
    return $fit
}

proc ::bitsiz::latch::entry {fit process temp} {
    foreach corner [dict get $fit corners] {
        if {[dict get $corner process] eq $process && [dict get $corner temp] == $temp} {
            return $corner
        }
    }
    error "the latch fit has no corner $process $temp C"
}

# delay in seconds at a slope in V/s, linear in log slope between the
# fitted points
proc ::bitsiz::latch::delay {fit process temp slope} {
    variable slack
    set corner [entry $fit $process $temp]
    set slopes [dict get $corner slopes]
    set delays [dict get $corner delays]
    if {![string is double -strict $slope] || $slope <= 0} {
        error "slope '$slope' is not a positive number"
    }
    set least [lindex $slopes 0]
    set greatest [lindex $slopes end]
    if {$slope < $least * (1 - $slack) || $slope > $greatest * (1 + $slack)} {
        error [format "slope %.4g V/us is outside the latch fit at %s %s C (%.4g to %.4g V/us)" \
            [expr {$slope / 1e6}] $process $temp [expr {$least / 1e6}] [expr {$greatest / 1e6}]]
    }
    set slope [expr {min(max($slope, $least), $greatest)}]
    for {set i 1} {$i < [llength $slopes]} {incr i} {
        if {$slope <= [lindex $slopes $i]} {
            break
        }
    }
    set low [lindex $slopes $i-1]
    set high [lindex $slopes $i]
    set weight [expr {log($slope / $low) / log($high / $low)}]
    return [expr {[lindex $delays $i-1] + $weight * ([lindex $delays $i] - [lindex $delays $i-1])}]
}

proc ::bitsiz::latch::current {fit process temp} {
    dict get [entry $fit $process $temp] idd_ua
}

proc ::bitsiz::latch::range {fit process temp} {
    set slopes [dict get [entry $fit $process $temp] slopes]
    list [lindex $slopes 0] [lindex $slopes end]
}
