namespace eval ::bitsiz::latch {
    # supply at each process, as the sign-off corners have it
    variable supplies {tt 1.0 ss 0.95 ff 1.05 sf 1.0 fs 1.0}

    # the fast hot crossings at low supply, after the table corners
    variable crossings {
        {process ff temp 85 vdd 0.95}
        {process fs temp 85 vdd 0.95}
    }

    variable points 11
    variable path [file join $::bitsiz::root build fits latch.tcl]
    variable request [file join $::bitsiz::root specs zcd.tcl]
    variable kind "bitsiz latch fit 2"

    # V/s; the sizer refuses a stage 3 whose slew would pass it
    variable greatest_slew 100e6

    # V; the fit's ramps start here, not at stage 1's clamp, so that the fit
    # does not follow stage 1's sizes, which the sizer chooses after it
    variable start 0.5

    # a slope this close outside a corner's range is round-off, read at the end
    variable tolerance 1e-9

    variable keys {process temp vdd chain_gain_db slopes delays idd_ua cin_inp_f cin_inn_f}
}

proc ::bitsiz::latch::corners {} {
    variable supplies
    variable crossings
    set corners {}
    foreach process $::bitsiz::gmid::processes {
        foreach temp $::bitsiz::gmid::temperatures {
            lappend corners [dict create process $process temp $temp \
                vdd [dict get $supplies $process]]
        }
    }
    foreach corner $crossings {
        lappend corners [dict create {*}$corner]
    }
    return $corners
}

proc ::bitsiz::latch::label {corner} {
    format "%s %s C %s V" [dict get $corner process] [dict get $corner temp] [dict get $corner vdd]
}

proc ::bitsiz::latch::check_corner {corner} {
    if {[catch {dict size $corner}]} {
        error "corner '$corner' is not a dict"
    }
    foreach key {process temp vdd} {
        if {![dict exists $corner $key]} {
            error "corner '$corner' has no $key"
        }
    }
    foreach key {temp vdd} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "corner '$corner' has $key '[dict get $corner $key]', not a number"
        }
    }
    return $corner
}

# process by name, temperature and supply by value, so 1 and 1.0 are one supply
proc ::bitsiz::latch::same {corner other} {
    expr {[dict get $corner process] eq [dict get $other process]
        && [dict get $corner temp] == [dict get $other temp]
        && [dict get $corner vdd] == [dict get $other vdd]}
}

# the request's slowest slope through the least chain gain a design may have, in V/s
proc ::bitsiz::latch::least_slope {{file ""}} {
    variable request
    if {$file eq ""} {
        set file $request
    }
    set spec [::bitsiz::data::read_dict $file]
    foreach {key field} {slope_v_per_ms min gain_db min} {
        if {![dict exists $spec $key $field]} {
            error "$file has no $key $field"
        }
        set value [dict get $spec $key $field]
        if {![string is double -strict $value]} {
            error "$file: $key $field '$value' is not a number"
        }
    }
    set slope [dict get $spec slope_v_per_ms min]
    if {$slope <= 0} {
        error "$file: slope_v_per_ms min '$slope' is not positive"
    }
    expr {$slope * 1e3 * 10 ** ([dict get $spec gain_db min] / 20.0)}
}

# the slopes a fit asks for, evenly spread in log slope
proc ::bitsiz::latch::slopes {least greatest count} {
    set slopes {}
    for {set k 0} {$k < $count} {incr k} {
        lappend slopes [expr {$least * ($greatest / double($least)) ** ($k / double($count - 1))}]
    }
    lset slopes end [expr {double($greatest)}]
    return $slopes
}

# The fire bench at more slopes than sign-off's two. Ends of 0 leave them to
# the bench, which takes them from stage 1, and so does a start of 0.
proc ::bitsiz::latch::fire_deck {corner netlists count {slowest 0} {fastest 0} {start 0}} {
    set bench [::bitsiz::ngspice::bench latch_fire]
    set values [list points $count slowest [format %.10g $slowest] fastest [format %.10g $fastest] \
        start [format %.10g $start]]
    foreach {name value} $values {
        if {![regsub -line "^\\.param $name=\\S+\$" $bench ".param $name=$value" bench]} {
            error "latch_fire has no '.param $name=' line"
        }
    }
    ::bitsiz::ngspice::deck $bench -corner $corner -include $netlists
}

proc ::bitsiz::latch::current_deck {corner netlist} {
    ::bitsiz::ngspice::deck [::bitsiz::ngspice::bench latch_current] -corner $corner \
        -include [list $netlist]
}

proc ::bitsiz::latch::input_deck {corner netlist} {
    ::bitsiz::ngspice::deck [::bitsiz::ngspice::bench latch_input] -corner $corner \
        -include [list $netlist]
}

# Figures of one corner from its three runs. A wrong decision at any slope
# fails the fit, as it fails the bench, and so does a slope the bench did
# not run. The slopes asked for are kept, as the bench prints six digits.
proc ::bitsiz::latch::corner_fit {corner fire current input wanted} {
    set label [label $corner]
    set count [llength $wanted]
    set names {chain_gain_db}
    for {set n 1} {$n <= $count} {incr n} {
        lappend names slope${n}_v_per_us delay${n}_ns early${n}_frac end${n}_frac
    }
    set figures [::bitsiz::ngspice::require $fire $names "latch_fire at $label"]
    set delays {}
    for {set n 1} {$n <= $count} {incr n} {
        if {[dict get $figures early${n}_frac] > 0.1 || [dict get $figures end${n}_frac] < 0.9} {
            error "latch_fire at $label: wrong decision at slope $n\
                (early [dict get $figures early${n}_frac], end [dict get $figures end${n}_frac])"
        }
        set slope [lindex $wanted $n-1]
        set ran [expr {[dict get $figures slope${n}_v_per_us] * 1e6}]
        if {abs($ran / $slope - 1) > 1e-5} {
            error [format "latch_fire at %s ran slope %d at %.6g V/us, not %.6g V/us" \
                $label $n [expr {$ran / 1e6}] [expr {$slope / 1e6}]]
        }
        lappend delays [expr {[dict get $figures delay${n}_ns] * 1e-9}]
    }

    set idd [dict get [::bitsiz::ngspice::require $current {idd_ua} "latch_current at $label"] idd_ua]

    set state [::bitsiz::ngspice::require $input {rst_state out_frac cin_inp_ff cin_inn_ff} \
        "latch_input at $label"]
    dict with state {}
    if {$rst_state < 0.9 || $out_frac > 0.1} {
        error "latch_input at $label: not in reset (RST at $rst_state, OUT at $out_frac of the supply)"
    }
    foreach side {inp inn} {
        if {[set cin_${side}_ff] <= 0} {
            error "latch_input at $label: cin_${side}_ff [set cin_${side}_ff] is not positive"
        }
    }

    return [dict merge $corner [dict create chain_gain_db [dict get $figures chain_gain_db] \
        slopes [lmap slope $wanted {format %.12g $slope}] \
        delays [lmap delay $delays {format %.6g $delay}] idd_ua $idd \
        cin_inp_f [format %.6g [expr {$cin_inp_ff * 1e-15}]] \
        cin_inn_f [format %.6g [expr {$cin_inn_ff * 1e-15}]]]]
}

# Run the three benches at every evaluation corner, one ngspice process each,
# and write the fit file.
proc ::bitsiz::latch::fit {args} {
    variable points
    variable path
    variable kind
    variable request
    variable greatest_slew
    variable start
    set options [::bitsiz::options $args [dict create \
        -stage [file join $::bitsiz::root build committed netlist zcd_stage1.spice] \
        -latch [file join $::bitsiz::root build netlist zcd_latch.spice] \
        -output $path -runs [file join $::bitsiz::root build runs fit_latch] \
        -request $request -points $points -workers "" -corners ""]]
    dict with options {}
    if {![string is integer -strict ${-points}] || ${-points} < 3} {
        error "points '${-points}' must be an integer of at least 3"
    }
    foreach netlist [list ${-stage} ${-latch}] {
        if {![file readable $netlist]} {
            error "no netlist $netlist; 'make fits' builds it"
        }
    }
    set least [least_slope ${-request}]
    if {$least >= $greatest_slew} {
        error [format "the least slope %.4g V/us is not under the greatest slew %.4g V/us" \
            [expr {$least / 1e6}] [expr {$greatest_slew / 1e6}]]
    }
    set wanted [slopes $least $greatest_slew ${-points}]
    set corners [lmap corner [expr {${-corners} eq "" ? [corners] : ${-corners}}] {
        check_corner $corner
    }]

    set jobs {}
    foreach corner $corners {
        set name [join [lmap key {process temp vdd} {dict get $corner $key}] _]
        lappend jobs [list [file join ${-runs} fire_$name] \
            [fire_deck $corner [list ${-stage} ${-latch}] ${-points} $least $greatest_slew $start]]
        lappend jobs [list [file join ${-runs} current_$name] [current_deck $corner ${-latch}]]
        lappend jobs [list [file join ${-runs} input_$name] [input_deck $corner ${-latch}]]
    }
    set results [::bitsiz::ngspice::run_all $jobs ${-workers}]

    set fits {}
    foreach corner $corners {fire current input} $results {
        lappend fits [corner_fit $corner $fire $current $input $wanted]
    }

    file mkdir [file dirname ${-output}]
    set channel [open ${-output} w]
    puts $channel "# written by bitsiz fit latch from [file tail ${-latch}] and [file tail ${-stage}],\
        slopes from [file tail ${-request}]"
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
    variable keys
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
    set points [expr {[dict exists $fit points] ? [dict get $fit points] : ""}]
    if {![string is integer -strict $points] || $points < 3} {
        error "$file: points '$points' is not a count of at least 3"
    }

    set seen {}
    foreach corner [dict get $fit corners] {
        if {[catch {dict size $corner}]} {
            error "$file: a corner entry is not a dict"
        }
        foreach key $keys {
            if {![dict exists $corner $key]} {
                error "$file: a corner has no $key"
            }
        }
        if {[catch {check_corner $corner} message]} {
            error "$file: $message"
        }
        set label "$file [label $corner]"
        foreach other $seen {
            if {[same $corner $other]} {
                error "$label appears twice"
            }
        }
        lappend seen $corner

        if {![string is double -strict [dict get $corner chain_gain_db]]} {
            error "$label: chain_gain_db '[dict get $corner chain_gain_db]' is not a number"
        }
        set slopes [dict get $corner slopes]
        set delays [dict get $corner delays]
        if {[llength $slopes] < 3 || [llength $slopes] != [llength $delays]} {
            error "$label: [llength $slopes] slopes and [llength $delays] delays, need at least 3 of each"
        }
        if {[llength $slopes] != $points} {
            error "$label: [llength $slopes] slopes where the fit has $points points"
        }
        positive_list "$label slopes" $slopes
        positive_list "$label delays" $delays
        foreach key {vdd idd_ua cin_inp_f cin_inn_f} {
            positive_list "$label $key" [list [dict get $corner $key]]
        }
        foreach low [lrange $slopes 0 end-1] high [lrange $slopes 1 end] {
            if {$high <= $low} {
                error "$label: slopes do not rise ($low then $high)"
            }
        }
    }

    foreach corner [corners] {
        set found 0
        foreach held $seen {
            set found [expr {$found || [same $held $corner]}]
        }
        if {!$found} {
            error "$file has no corner [label $corner]"
        }
    }
    return $fit
}

proc ::bitsiz::latch::entry {fit corner} {
    check_corner $corner
    foreach held [dict get $fit corners] {
        if {[same $held $corner]} {
            return $held
        }
    }
    error "the latch fit has no corner [label $corner]"
}

# Delay in seconds at a slope in V/s, linear in log slope between the fitted
# points. A slope outside the fit is refused, never read at the nearer end.
proc ::bitsiz::latch::delay {fit corner slope} {
    variable tolerance
    set held [entry $fit $corner]
    set slopes [dict get $held slopes]
    set delays [dict get $held delays]
    if {![string is double -strict $slope] || $slope <= 0} {
        error "slope '$slope' is not a positive number"
    }
    set least [lindex $slopes 0]
    set greatest [lindex $slopes end]
    if {$slope < $least * (1 - $tolerance) || $slope > $greatest * (1 + $tolerance)} {
        error [format "slope %.9g V/us is outside the latch fit at %s (%.9g to %.9g V/us)" \
            [expr {$slope / 1e6}] [label $corner] [expr {$least / 1e6}] [expr {$greatest / 1e6}]]
    }
    set slope [expr {min(max($slope, $least), $greatest)}]
    for {set i 1} {$i < [llength $slopes] - 1} {incr i} {
        if {$slope <= [lindex $slopes $i]} {
            break
        }
    }
    set low [lindex $slopes $i-1]
    set high [lindex $slopes $i]
    set weight [expr {log($slope / $low) / log($high / $low)}]
    return [expr {[lindex $delays $i-1] + $weight * ([lindex $delays $i] - [lindex $delays $i-1])}]
}

proc ::bitsiz::latch::current {fit corner} {
    dict get [entry $fit $corner] idd_ua
}

# each side's input in farads, RST high
proc ::bitsiz::latch::input {fit corner} {
    set held [entry $fit $corner]
    dict create inp_f [dict get $held cin_inp_f] inn_f [dict get $held cin_inn_f]
}

proc ::bitsiz::latch::range {fit corner} {
    set slopes [dict get [entry $fit $corner] slopes]
    list [lindex $slopes 0] [lindex $slopes end]
}
