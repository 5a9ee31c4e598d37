# How far the stage circuit can reach: every stage of a grid over the
# sizer's variables at the 15 table corners, then every chain of them that
# meets the circuit's own constraints, and the greatest least bandwidth of
# such a chain. Two steps, from the project's root:
#   tclsh doc/sizing/reach.tcl stages PART PARTS FOLDER   (PARTS processes side by side)
#   tclsh doc/sizing/reach.tcl chains FOLDER
# The first writes FOLDER/stages_PART.tcl, a stage a line; the second reads them all.
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require bitsiz

set request [::bitsiz::spec::read [file join $::bitsiz::root specs zcd.tcl]]
set context [::bitsiz::size::context $request]
set corners [lmap corner [dict get $context corners] {
    expr {[::bitsiz::zcd::crossing $corner] ? [continue] : $corner}
}]
set designed [dict get $context designed]
set vcm [dict get $request vcm_v]
set iref [expr {[dict get $request bias iref_na] * 1e-9}]

# the grid: the sizer's own ranges, less the longest and least likely lengths
proc grid {} {
    set choices {}
    foreach tail_fingers {2 4 6 8} {
        foreach pair_w {1 5 7} {
            foreach pair_l {0.15 0.18 0.25 0.5 1} {
                foreach pair_fingers {2 4 6} {
                    foreach load_l {0.5 1 1.5 2} {
                        lappend choices [dict create tail_fingers $tail_fingers \
                            pair_w $pair_w pair_l $pair_l pair_fingers $pair_fingers load_l $load_l]
                    }
                }
            }
        }
    }
    return $choices
}

# one stage at every table corner, as the sizer's chain sees it: its own
# point at the DAC's current, its input as the next stage's load, its
# offset, and stage 1's own bench figure at the bench's ideal source
proc stage_figures {choice} {
    global corners designed vcm iref context request
    set sizes [dict merge $designed [dict create zcd_stage1 [::bitsiz::size::stage_devices $choice \
        [dict get $designed zcd_bias diode]]]]
    set mismatch [dict get $context inputs mismatch]
    set records {}
    foreach corner $corners {
        set dac [::bitsiz::zcd::cached_dac $sizes $corner $iref]
        if {[catch {
            set point [::bitsiz::zcd::cached_point $sizes zcd_stage1 $corner [dict get $dac current] $vcm]
            set alone [::bitsiz::zcd::cached_point $sizes zcd_stage1 $corner \
                $::bitsiz::zcd::bench_reference $vcm]
        }]} {
            return ""
        }
        set fingers [dict get $choice pair_fingers]
        set pair [dict get $point devices pair]
        lappend records [dict create \
            itail [dict get $point itail] icmfb [dict get $point icmfb] gain [dict get $point gain] \
            gout [dict get $point gout] drains [dict get $point drains] \
            cgg [expr {$fingers * [dict get $pair cgg]}] cgd [expr {$fingers * [dict get $pair cgd]}] \
            tail [dict get $point tail_headroom] cmfb [dict get $point cmfb_headroom] \
            offset [::bitsiz::zcd::stage_offset $mismatch $sizes zcd_stage1 $point] \
            alone [expr {[dict get $alone gout] / (2 * acos(-1) * ([dict get $alone drains]
                + [dict get $request load_ff] * 1e-15 + $::bitsiz::zcd::layout_f))}] \
            dac [dict get $dac current]]
    }
    return $records
}

proc load_of {record bandwidth} {
    dict create c [expr {$::bitsiz::zcd::layout_f + [dict get $record cgg] - [dict get $record cgd]}] \
        cgd [dict get $record cgd] gain [dict get $record gain] pole $bandwidth
}

lassign $argv step
if {$step eq "stages"} {
    lassign $argv step part parts folder
    file mkdir $folder
    set channel [open [file join $folder stages_$part.tcl] w]
    set index 0
    foreach choice [grid] {
        if {[incr index] % $parts == $part} {
            puts $channel [list $choice [stage_figures $choice]]
            flush $channel
        }
    }
    close $channel
    exit 0
}
if {$step ne "chains"} {
    puts stderr "usage: reach.tcl stages PART PARTS FOLDER | chains FOLDER ?CURRENT_MARGIN_UA? ?ALONE?"
    exit 2
}
# the current margin may be set apart (0 holds the limit itself), and
# ALONE 0 leaves out stage 1's own bandwidth row
lassign $argv step folder current_margin alone
set margins $::bitsiz::zcd::margins
if {$current_margin ne ""} {
    dict set margins current_ua $current_margin
}
if {$alone eq ""} {
    set alone 1
}
set least_bw [expr {([dict get $request stage_bandwidth_mhz] + [dict get $margins bandwidth_mhz]) * 1e6}]
set least_gain [expr {[dict get $request gain_db min] + [dict get $margins gain_db]}]
set most_current [expr {([dict get $request current_ua] - [dict get $margins current_ua]) * 1e-6}]
set most_offset [expr {([dict get $request offset_sigma_mv] - [dict get $margins offset_mv]) * 1e-3}]
set headroom [expr {[dict get $margins headroom_mv] * 1e-3}]
set fit [dict get $context inputs fit]

# stages whose tail and CMFB tail keep their headroom at every table corner
set stages {}
set count 0
foreach path [lsort [glob [file join $folder stages_*.tcl]]] {
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        if {$line eq ""} {
            continue
        }
        incr count
        lassign $line choice records
        if {$records eq ""} {
            continue
        }
        set kept 1
        foreach record $records {
            if {[dict get $record tail] < $headroom || [dict get $record cmfb] < $headroom} {
                set kept 0
            }
        }
        if {$kept} {
            lappend stages [list $choice $records]
        }
    }
    close $channel
}
puts "$count stages on the grid, [llength $stages] keep their headroom at every table corner"

# the CMFB tail under the stage tail's rule, 30 mV above saturation, which
# the predictor held it to before finding R20
set cmfb_best -Inf
foreach path [lsort [glob [file join $folder stages_*.tcl]]] {
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        if {$line eq "" || [lindex $line 1] eq ""} {
            continue
        }
        set least Inf
        foreach record [lindex $line 1] {
            set least [expr {min($least, [dict get $record cmfb] - 0.030)}]
        }
        set cmfb_best [expr {max($cmfb_best, $least)}]
    }
    close $channel
}
puts [format "the best CMFB tail keeps %.1f mV at its worst table corner under the stage tail's rule" \
    [expr {$cmfb_best * 1e3}]]

# the latch's share of the current, following the bias line, at each corner
set fixed {}
foreach corner $corners record [lindex $stages 0 1] {
    set dac [dict get $record dac]
    lappend fixed [expr {$dac + $iref + [::bitsiz::latch::current $fit $corner] * 1e-6 * $dac
        / $::bitsiz::zcd::bench_reference}]
}

# Stage 1 must keep its own bandwidth row and the offset limit alone; every
# chain is first held to the gain and current limits, which cost nothing,
# and only then are its bandwidths found, stage 3 into the latch first.
set firsts [lmap stage $stages {
    set kept 1
    foreach record [lindex $stage 1] {
        if {($alone && [dict get $record alone] < $least_bw) || [dict get $record offset] > $most_offset} {
            set kept 0
        }
    }
    expr {$kept ? $stage : [continue]}
}]
set seconds [lmap stage $stages {expr {[dict get [lindex $stage 0] tail_fingers] % 4 ? [continue] : $stage}}]
puts "[llength $firsts] of them keep stage 1's own bandwidth row and the offset limit alone"

proc third_bandwidths {index} {
    global stages corners fit bandwidth3
    if {![info exists bandwidth3($index)]} {
        set bandwidths {}
        foreach corner $corners record [lindex $stages $index 1] {
            set loads [lmap side {inp_f inn_f} {
                dict create c [expr {$::bitsiz::zcd::layout_f + [dict get [::bitsiz::latch::input $fit $corner] $side]}] \
                    cgd 0.0 gain 0.0 pole 0.0
            }]
            lappend bandwidths [::bitsiz::zcd::stage_bandwidth [dict get $record gout] [dict get $record drains] $loads]
        }
        set bandwidth3($index) $bandwidths
    }
    return $bandwidth3($index)
}

proc driving {records next bandwidths} {
    lmap record $records load $next bandwidth $bandwidths {
        set load [load_of $load $bandwidth]
        ::bitsiz::zcd::stage_bandwidth [dict get $record gout] [dict get $record drains] [list $load $load]
    }
}

# stage 2's bandwidths are kept by stage 2 and stage 3, and a chain that
# cannot pass the best so far is left before its bandwidths are found
set best ""
set chains 0
foreach first $firsts {
    lassign $first c1 r1
    set second_index -1
    foreach second $seconds {
        incr second_index
        lassign $second c2 r2
        set index -1
        foreach third $stages {
            incr index
            lassign $third c3 r3
            set met 1
            foreach f $fixed x1 $r1 x2 $r2 x3 $r3 {
                set gain [expr {20 * log10([dict get $x1 gain] * [dict get $x2 gain] * [dict get $x3 gain])}]
                set current [expr {$f + [dict get $x1 itail] + [dict get $x1 icmfb] + [dict get $x2 itail]
                    + [dict get $x2 icmfb] + [dict get $x3 itail] + [dict get $x3 icmfb]}]
                set offset [expr {sqrt([dict get $x1 offset] ** 2 + ([dict get $x2 offset] / [dict get $x1 gain]) ** 2)}]
                if {$gain < $least_gain || $current > $most_current || $offset > $most_offset} {
                    set met 0
                    break
                }
            }
            if {!$met} {
                continue
            }
            incr chains
            set b3 [third_bandwidths $index]
            if {$best ne "" && [tcl::mathfunc::min {*}$b3] <= [lindex $best 0]} {
                continue
            }
            if {![info exists bandwidth2($second_index,$index)]} {
                set bandwidth2($second_index,$index) [driving $r2 $r3 $b3]
            }
            set b2 $bandwidth2($second_index,$index)
            if {$best ne "" && [tcl::mathfunc::min {*}$b2] <= [lindex $best 0]} {
                continue
            }
            set b1 [driving $r1 $r2 $b2]
            set worst [tcl::mathfunc::min {*}$b1 {*}$b2 {*}$b3]
            if {$best eq "" || $worst > [lindex $best 0]} {
                set best [list $worst $c1 $c2 $c3]
            }
        }
    }
}
puts "$chains chains of them meet gain, current, offset and stage 1's own bandwidth row at every table corner"
if {$best eq ""} {
    puts "no chain meets them all"
} else {
    lassign $best worst c1 c2 c3
    puts [format "the greatest least bandwidth of such a chain is %.3f MHz, against %.2f MHz" \
        [expr {$worst / 1e6}] [expr {$least_bw / 1e6}]]
    puts "  stage 1 $c1"
    puts "  stage 2 $c2"
    puts "  stage 3 $c3"
}
