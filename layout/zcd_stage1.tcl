lappend auto_path lib
package require bitsiz::layout

namespace eval ::bitsiz::layout::zcd_stage1 {
    namespace path ::bitsiz::layout
}

proc ::bitsiz::layout::zcd_stage1::check {devices} {
    foreach name {M7 M8} {
        if {[dict get $devices $name fingers] != 1} {
            error "the cmfb sense device $name must have one finger"
        }
    }
}

# stage 1, bottom to top: the tail row with the cmfb tail and reference, the
# input pair in its p-tap ring, the two cmfb sense devices on the ring, and
# the pmos loads in two rows under the VDD rail, all centred on one axis.
# the tail leaves the pair at the bottom of its fingers and the outputs at the
# top, on met3 spines straight up over the sense gates to the loads.  returns
# the met1 or met2 rectangle of each port.
proc ::bitsiz::layout::zcd_stage1::draw {devices} {
    namespace upvar ::bitsiz::layout rule rule
    set cell [namespace tail [namespace current]]

    # device rows
    set pair_a [dict get $devices M1]
    set pair_b [dict get $devices M2]
    # M2 takes the row ends and so the longer drain bus; its output takes the
    # shorter crossing between the load rows to even the two out.
    set pair_slots [list [dummy $pair_a VSS top] \
        {*}[common_centroid $pair_b top $pair_a bottom 0] [dummy $pair_a VSS top]]
    set tail_last [expr {[dict get $devices M3 fingers] - 1}]
    set tail_slots [concat [repeat [dict get $devices M3] bottom] \
        [repeat [dict get $devices M10] bottom] [repeat [dict get $devices M9] bottom]]
    set load_a [dict get $devices M4]
    set load_b [dict get $devices M5]
    set load_last [dict get $load_a fingers]
    set lower_slots [list [dummy $load_a VDD top] {*}[halves $load_b $load_a bottom] \
        [dummy $load_a VDD top] {*}[repeat [dict get $devices M6] bottom]]
    set upper_slots [list [dummy $load_a VDD bottom] {*}[halves $load_a $load_b top] \
        [dummy $load_a VDD bottom]]

    # each sense device is one finger with its VDD side towards the axis; a
    # finger conducts either way, so M7 swaps its ends.
    set outp [slot [dict get $devices M7] bottom]
    set sense [dict create OUTP [dict merge $outp [dict create d [dict get $outp s] s [dict get $outp d]]] \
        OUTN [slot [dict get $devices M8] bottom]]

    # one axis, far enough right for the widest row
    set inside [expr {$rule(tap) + $rule(tap_space)}]
    set axis 0
    foreach {slots first last margin} [list $tail_slots 0 $tail_last $inside \
            $pair_slots 1 end-1 $inside \
            $lower_slots 1 $load_last $rule(well_pdiff) $upper_slots 1 $load_last $rule(well_pdiff)] {
        set left [row_left [place_about $slots $first $last 0 0]]
        set axis [expr {max($axis, $margin - $left)}]
    }

    # output drop columns on the lower load row
    set lower [place_about $lower_slots 1 $load_last $axis 0]
    set upper [place_about $upper_slots 1 $load_last $axis 0]
    set drop [dict create]
    foreach net {OUTP OUTN} {
        foreach row [list $lower $upper] {
            if {[llength [columns $row $net]] != 1} {
                error "each load row needs one $net drain column, not [llength [columns $row $net]]"
            }
        }
        dict set drop $net [columns $lower $net]
    }
    set apart [expr {abs([dict get $drop OUTP] - [dict get $drop OUTN])}]
    set sense_width [expr {2 * [lindex [dict get $sense OUTP geo diff] 2]}]
    if {$apart < $sense_width + $rule(diff_space) || $apart < $rule(stack_m3) + $rule(m3_space)} {
        error "the output drain columns of the load rows are too close for a spine and sense finger each"
    }

    # measuring opened each device cell in turn; draw in the top cell from here
    cellname create $cell
    load $cell

    # tail row over the VSS rail: TAIL, CTAIL and VP tracks through it
    set tail [draw_row [place_about $tail_slots 0 $tail_last $axis [above_tap $tail_slots $rule(tap)]]]
    set tail_bars [gate_bars $tail]
    set tail_level [row_middle $tail]
    set tracks [dict create VP $tail_level TAIL $tail_level \
        CTAIL [expr {$tail_level + $rule(track_pitch)}]]
    dict for {net level} $tracks {
        foreach x [columns $tail $net] {
            extend_strip $tail $x $level
            strip_via $x $level
        }
    }
    track $tail_level [columns $tail TAIL]
    track $tail_level [columns $tail VP]

    # input pair: tail bus low on the fingers, output buses high
    set pair_bar [tap_edge up]
    set pair [draw_row [place_about $pair_slots 1 end-1 $axis \
        [above_tap $pair_slots [expr {$pair_bar + $rule(tap)}]]]]
    set pair_bars [gate_bars $pair]
    set finger [lindex $pair 1]
    lassign [at $finger [dict get $finger geo contact]] - low - high
    set levels [dict create OUTN [expr {$high - $rule(output_contact) / 2}] \
        TAIL [expr {$low + $rule(tail_contact) / 2}]]
    dict set levels OUTP [expr {[dict get $levels OUTN] - $rule(bus_spread)}]
    set spans [dict create]
    dict for {net level} $levels {
        set half [expr {($net eq "TAIL" ? $rule(tail_contact) : $rule(output_contact)) / 2}]
        dict set spans $net [list [expr {$level - $half}] [expr {$level + $half}]]
    }
    if {[lindex [dict get $spans OUTP] 0] - [lindex [dict get $spans TAIL] 1] < $rule(bus_spread)} {
        error "pair w_um [dict get $pair_a w_um] is too short to keep its contacts apart"
    }
    trim_contacts $pair $spans
    set buses [dict create]
    dict for {net level} $levels {
        foreach x [columns $pair $net] {
            contact_via $x $level
        }
    }
    track [dict get $levels TAIL] [columns $pair TAIL]
    track_via2 $axis [dict get $levels TAIL]
    track_via2 $axis $tail_level
    spine $axis $tail_level [dict get $levels TAIL]
    foreach net {OUTN OUTP} {
        set x [dict get $drop $net]
        dict set buses $net [track [dict get $levels $net] [concat [columns $pair $net] $x]]
        track_via2 $x [dict get $levels $net]
    }

    # p-tap ring: rail, a bar over the tail row, walls close round the pair,
    # top and sides
    set floor [expr {$pair_bar + $rule(tap)}]
    set walls [list [expr {[tap_edge left $floor] - $rule(tap)}] [tap_edge right $floor]]
    set ring_top [tap_edge up]
    set ceiling [expr {$ring_top + $rule(tap)}]
    set ring_left [expr {min([lindex $walls 0], [tap_edge left] - $rule(tap))}]
    set ring_right [expr {max([lindex $walls 1], [tap_edge right]) + $rule(tap)}]
    set vss_rail [tap_strip p $ring_left 0 $ring_right $rule(tap)]
    foreach y [list $pair_bar $ring_top] {
        tap_strip p $ring_left $y $ring_right [expr {$y + $rule(tap)}]
    }
    foreach x [list $ring_left [expr {$ring_right - $rule(tap)}]] {
        tap_strip p $x 0 [expr {$x + $rule(tap)}] $ceiling
    }
    foreach x $walls {
        tap_strip p $x $pair_bar [expr {$x + $rule(tap)}] $ceiling
    }

    # an outer side that falls just short of its wall would leave a gap
    # under the tap spacing, so one strip spans both
    set inner [expr {[lindex $walls 0] - ($ring_left + $rule(tap))}]
    if {$inner > 0 && $inner < $rule(tap_space)} {
        tap_strip p $ring_left $pair_bar [expr {[lindex $walls 0] + $rule(tap)}] $ceiling
    }
    set inner [expr {($ring_right - $rule(tap)) - ([lindex $walls 1] + $rule(tap))}]
    if {$inner > 0 && $inner < $rule(tap_space)} {
        tap_strip p [lindex $walls 1] $pair_bar $ring_right $ceiling
    }
    set sides [lmap x $walls {expr {$x + $rule(tap) / 2}}]
    tie_dummy [lindex $pair 0] left [lindex $sides 0]
    tie_dummy [lindex $pair end] right [lindex $sides 1]
    foreach x [columns $tail VSS] {
        extend_strip $tail $x [expr {$pair_bar + $rule(tap) / 2}]
    }

    # sense row on the ring, each gate under its output's spine; CTAIL comes
    # up the walls on both sides, VDD leaves from between the spines
    set cmfb_slots [dict values $sense]
    set base [above_tap $cmfb_slots $ceiling]
    set cmfb {}
    foreach net {OUTP OUTN} {
        lappend cmfb {*}[place_about [list [dict get $sense $net]] 0 0 [dict get $drop $net] $base]
    }
    set cmfb [draw_row $cmfb]
    set cmfb_bars [gate_bars $cmfb]
    set cmfb_level [row_middle $cmfb]
    set pad [expr {$rule(via1_m1) / 2}]
    foreach x [columns $cmfb CTAIL] side $sides {
        strip_via $x $cmfb_level
        track $cmfb_level [list $x $side]
        riser $side [dict get $tracks CTAIL] $cmfb_level
    }
    track [dict get $tracks CTAIL] [concat [columns $tail CTAIL] $sides]
    foreach x [columns $cmfb VDD] {
        strip_via $x $cmfb_level
    }
    track $cmfb_level [concat [columns $cmfb VDD] $axis]
    foreach net {OUTP OUTN} {
        stack [dict get $drop $net] [lindex [bar_center [dict get $cmfb_bars $net]] 1]
    }

    # lower load row, pads down on the VP bar
    set skirt [tcl::mathfunc::max {*}[lmap slot $lower_slots {
        expr {[lindex [dict get $slot geo diff] 1] - [lindex [dict get $slot geo bounds] 1]}
    }]]
    set lower_floor [expr {max([above_tap $lower_slots $ceiling], \
        [row_top $cmfb] + $rule(well_ndiff) + $skirt)}]
    set lower [draw_row [place_about $lower_slots 1 $load_last $axis $lower_floor]]
    set vp_columns [columns $lower VP]
    set lower_bars [gate_bars $lower [dict create VP $vp_columns]]
    lassign [dict get $lower_bars VP] - vp_bottom - vp_top
    foreach x $vp_columns {
        extend_strip $lower $x $vp_top
    }
    foreach finger [list [lindex $lower 0] [lindex $lower $load_last+1]] {
        tie_dummy $finger
    }
    set lower_top [row_top $lower]
    set lower_middle [row_middle $lower]

    # upper load row over the channel, pads up; the output vias sit on short
    # contacts at the channel side of each row
    set half [expr {$rule(output_contact) / 2}]
    set finger [lindex $lower 1]
    lassign [at $finger [dict get $finger geo contact]] - - - high
    set low_via [expr {$high - $half}]
    set cross [expr {$low_via + $rule(track_pitch)}]
    set over [expr {$cross + $rule(stack_m3) + $rule(m3_space)}]
    set finger [lindex $upper_slots 1]
    set inset [expr {[lindex [dict get $finger geo contact] 1] - [lindex [dict get $finger geo diff] 1] + $half}]
    set rise [tcl::mathfunc::max {*}[lmap slot $lower_slots {
        expr {[lindex [dict get $slot geo bounds] 3] - [lindex [dict get $slot geo diff] 3]}
    }]]
    set fall [tcl::mathfunc::max {*}[lmap slot $upper_slots {
        expr {[lindex [dict get $slot geo diff] 1] - [lindex [dict get $slot geo bounds] 1]}
    }]]
    set upper_floor [expr {max($lower_top + $rise + $rule(poly_space) + $fall, \
        $over + $rule(stack_m3) + $rule(m3_space) - $inset)}]
    set high_via [expr {$upper_floor + $inset}]
    set upper [draw_row [place_about $upper_slots 1 $load_last $axis $upper_floor]]
    set upper_bars [gate_bars $upper]
    foreach finger [list [lindex $upper 0] [lindex $upper end]] {
        tie_dummy $finger
    }
    foreach x [columns $lower VDD] {
        if {$x in [columns $upper VDD]} {
            extend_strip $lower $x $upper_floor
        }
    }
    lassign [dict get $upper_bars VP] x0 y0 x1 y1
    set x [lindex $vp_columns end]
    lassign [strip_at $lower $x] - - strip_right -
    paint_rect m1 $x0 $y0 [expr {max($x1, $strip_right)}] $y1
    extend_strip $lower $x $y1

    set spans [dict create]
    foreach net {OUTP OUTN} {
        dict set spans $net [list [expr {$low_via - $half}] [expr {$low_via + $half}]]
    }
    trim_contacts $lower $spans
    foreach net {OUTP OUTN} {
        dict set spans $net [list [expr {$high_via - $half}] [expr {$high_via + $half}]]
    }
    trim_contacts $upper $spans

    # outputs cross in the channel: OUTP on met2 low, OUTN on met3 above
    set x [dict get $drop OUTP]
    spine $x [dict get $levels OUTP] $low_via
    contact_via $x $low_via
    track_via2 $x $low_via
    riser $x $low_via $cross
    set x [columns $upper OUTP]
    riser $x $cross $high_via
    contact_via $x $high_via
    track $high_via [list $x]
    track $cross [list [dict get $drop OUTP] $x]

    set x [dict get $drop OUTN]
    spine $x [dict get $levels OUTN] $over
    contact_via $x $low_via
    track_via2 $x $low_via
    set x [columns $upper OUTN]
    run $over [dict get $drop OUTN] $x
    spine $x $over $high_via
    contact_via $x $high_via
    track_via2 $x $high_via

    # VDD: rail over the upper row, risers to it and from the sense drains
    set rail_bottom [tap_edge up]
    set rail_top [expr {$rail_bottom + $rule(tap)}]
    set rail_middle [expr {$rail_bottom + $rule(tap) / 2}]
    set well_left [expr {min([row_left $lower], [row_left $upper]) - $rule(well_pdiff)}]
    set well_right [expr {max([row_right $lower], [row_right $upper]) + $rule(well_pdiff)}]
    set vdd_rail [tap_strip n [expr {$well_left + $rule(well_tap)}] $rail_bottom \
        [expr {$well_right - $rule(well_tap)}] $rail_top]
    set well_bottom [tcl::mathfunc::min [expr {$lower_floor - $rule(well_pdiff)}] \
        {*}[lmap finger $lower {lindex [at $finger [dict get $finger geo bounds]] 1}]]
    paint_rect nwell $well_left $well_bottom $well_right [expr {$rail_top + $rule(well_tap)}]
    set upper_middle [row_middle $upper]
    foreach x [columns $upper VDD] {
        riser $x [expr {$upper_middle - $pad}] [expr {$rail_middle + $pad}]
        strip_via $x $upper_middle
        strip_via $x $rail_middle
    }
    riser $axis $cmfb_level [expr {$lower_middle + $pad}]
    strip_via $axis $lower_middle
    set x [tcl::mathfunc::max {*}[columns $tail VP]]
    set y [expr {($vp_bottom + $vp_top) / 2}]
    riser $x [dict get $tracks VP] [expr {$y + $pad}]
    strip_via $x $y

    # a tail row that reaches past the load rows leaves the riser beyond the
    # VP bar, which is then carried on to it
    lassign [dict get $lower_bars VP] bar_left - bar_right -
    if {$x > $bar_right} {
        paint_rect m1 $bar_right $vp_bottom $x $vp_top
    }

    set ports [dict create]
    dict for {net bus} $buses {
        dict set ports $net [list m2 $bus]
    }
    dict set ports VDD [list m1 $vdd_rail]
    dict set ports VSS [list m1 $vss_rail]
    dict set ports INP [list m1 [dict get $pair_bars INP]]
    dict set ports INN [list m1 [dict get $pair_bars INN]]
    dict set ports VCM [list m1 [dict get $tail_bars VCM]]
    dict set ports BIAS [list m1 [dict get $tail_bars BIAS]]
    return $ports
}

::bitsiz::layout::generate zcd_stage1
