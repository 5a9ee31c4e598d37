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
    set fingers [dict get $devices M4 fingers]
    if {$fingers % 2 || [dict get $devices M5 fingers] != $fingers} {
        error "the loads M4 and M5 need one even finger count"
    }
    foreach key {model w_um l_um} {
        if {[dict get $devices M6 $key] ne [dict get $devices M4 $key]} {
            error "the diode M6 lines its columns up with the loads and needs their $key"
        }
    }
    if {[dict get $devices M6 fingers] != 1} {
        error "the diode M6 must have one finger"
    }
    if {[dict get $devices C1 model] ne "cap_mim_m3_2" || [dict get $devices C1 fingers] != 1} {
        error "the compensation C1 must be one cap_mim_m3_2"
    }
}

proc ::bitsiz::layout::zcd_stage1::span {slots} {
    set fingers [place_row $slots 0 0]
    return [expr {[row_right $fingers] - [row_left $fingers]}]
}

# a load row: units of one M5 and one M4 finger with a dummy at each end.
# the two drains of a unit face each other across a break in the
# diffusion, and its sources share the diffusion with the next unit or the
# dummy.  the first unit of pattern A has M5 on the left, and each unit
# mirrors the one before, so that neighbouring units turn drains of one
# net towards each other.
proc ::bitsiz::layout::zcd_stage1::load_row {devices pattern units pads} {
    set unit [list [dict get $devices M5] [dict get $devices M4]]
    if {$pattern eq "B"} {
        set unit [lreverse $unit]
    }
    set end [dummy [dict get $devices M4] VDD $pads]
    set slots [list $end]
    for {set i 0} {$i < $units} {incr i} {
        foreach device $unit {
            lappend slots [slot $device $pads]
        }
        set unit [lreverse $unit]
    }
    lappend slots $end
    return $slots
}

# a met1 bar over the gate pads that two facing rows share, centred on the
# pads so that it clears the strips of both rows
proc ::bitsiz::layout::zcd_stage1::shared_bar {fingers net} {
    namespace upvar ::bitsiz::layout rule rule
    set rects {}
    foreach finger $fingers {
        if {[dict get $finger geo wired] && [dict get $finger g] eq $net} {
            lappend rects [at $finger [dict get $finger geo pad metal]]
        }
    }
    lassign [union {*}$rects] x0 y0 x1 y1
    set middle [expr {($y0 + $y1) / 2}]
    set half [expr {max($y1 - $y0, $rule(stack_m1)) / 2}]
    return [paint_rect m1 $x0 [expr {$middle - $half}] $x1 [expr {$middle + $half}]]
}

# tie a row-end dummy's gate and diffusion together in li.  the li spans
# both columns only across the diffusion and meets the gate pad at the
# row's end, since the next finger's pad, on VP, sits too close to the
# inner end of this one.
proc ::bitsiz::layout::zcd_stage1::tie_end {finger side} {
    set geo [dict get $finger geo]
    lassign [at $finger [dict get $geo li]] x0 - x1 -
    lassign [at $finger [dict get $geo column_li]] c0 y0 c1 y1
    lassign [at $finger [dict get $geo pad li]] p0 q0 p1 q1
    paint_rect li $x0 $y0 $x1 $y1
    set low [expr {min($y0, $q0)}]
    set high [expr {max($y1, $q1)}]
    if {$side eq "left"} {
        paint_rect li $x0 $low [expr {$p0 + $c1 - $c0}] $high
    } else {
        paint_rect li [expr {$p1 - ($c1 - $c0)}] $low $x1 $high
    }
}

# an output drain's contact, met2 across to its spine and up to met3
proc ::bitsiz::layout::zcd_stage1::jog {x y spine} {
    contact_via $x $y
    track $y [list $x $spine]
    track_via2 $spine $y
}

# stage 1, bottom to top: the tail row with the cmfb tail at its left end
# and the reference at its right, the input pair in its p-tap ring with a
# sense device outside each wall, then in one n-well the pmos loads in two
# or four rows and the diode M6 under the VDD rail, all centred on one
# axis.  the outputs leave the pair on met2 buses to the sense gates and
# climb the load rows on met3 spines, two to each unit of a row.  returns
# the met1 or met2 rectangle of each port.
proc ::bitsiz::layout::zcd_stage1::draw {devices} {
    namespace upvar ::bitsiz::layout rule rule
    set cell [namespace tail [namespace current]]
    set pad [expr {$rule(via1_m1) / 2}]
    set inside [expr {$rule(tap) + $rule(tap_space)}]

    # a met2 riser's offset from a track that ends beside it, the n-well's
    # spacing from a p-tap, and the poly past a bare diffusion end
    set pitch [expr {($rule(stack_m2) + $rule(track)) / 2 + $rule(m1_space)}]
    set well_ptap [grid 0.13]
    set poly_end [grid 0.13]

    # device rows
    set pair_a [dict get $devices M1]
    set pair_b [dict get $devices M2]
    # M2 takes the row ends and so the longer drain bus
    set pair_slots [list [dummy $pair_a VSS top] \
        {*}[common_centroid $pair_b top $pair_a bottom 0] [dummy $pair_a VSS top]]
    set tail_first [dict get $devices M10 fingers]
    set tail_last [expr {$tail_first + [dict get $devices M3 fingers] - 1}]
    set tail_slots [concat [repeat [dict get $devices M10] bottom] \
        [repeat [dict get $devices M3] bottom] [repeat [dict get $devices M9] bottom]]
    set diode [dict get $devices M6]
    set diode_slots [list [dummy $diode VDD top] {*}[repeat $diode top] [dummy $diode VDD top]]

    # each sense device turns its CTAIL end to the pair; a finger conducts
    # either way, so M8 swaps its ends
    set outn [slot [dict get $devices M8] top]
    set sense [dict create OUTP [slot [dict get $devices M7] top] \
        OUTN [dict merge $outn [dict create d [dict get $outn s] s [dict get $outn d]]]]
    set half [lindex [dict get $sense OUTP geo diff] 2]
    set inset [expr {$half - [dict get $sense OUTP geo reach]}]

    # the loads fold into four rows where two would reach past the tail and
    # the pair with its sense devices
    set fingers [dict get $devices M4 fingers]
    set sense_reach [expr {2 * $inside + $rule(tap_space) + 2 * $half}]
    set bottom [expr {max([span $tail_slots], [span $pair_slots] + 2 * $sense_reach)}]
    set rows 2
    if {$fingers % 4 == 0 && [span [load_row $devices A [expr {$fingers / 2}] top]] > $bottom} {
        set rows 4
    }
    set units [expr {$fingers / $rows}]
    set load_last [expr {2 * $units}]
    set load_slots [lmap pattern [lrange {A B B A} 0 $rows-1] pads [lrange {top bottom top bottom} 0 $rows-1] {
        load_row $devices $pattern $units $pads
    }]

    # spines about the axis: each unit's two, on the sides of its drains in
    # pattern A, two track pitches out where the jogs keep clear of the VDD
    # risers.  nearer, the spines couple more; further, the jogs add more.
    set placed [place_about [lindex $load_slots 0] 1 $load_last 0 0]
    set spines [dict create OUTP {} OUTN {}]
    for {set i 0} {$i < $units} {incr i} {
        set left [lindex $placed [expr {2 * $i + 1}]]
        set right [lindex $placed [expr {2 * $i + 2}]]
        set a [expr {[dict get $left x] + [dict get $left geo reach]}]
        set b [expr {[dict get $right x] - [dict get $right geo reach]}]
        set room [expr {2 * [dict get $left geo reach] - $pitch}]
        set offset [expr {($b - $a) / 2 + min(2 * $rule(track_pitch), $room)}]
        dict lappend spines [dict get $left right] [expr {($a + $b) / 2 - $offset}]
        dict lappend spines [dict get $right left] [expr {($a + $b) / 2 + $offset}]
    }
    set vdd_columns [columns $placed VDD]
    set diode_left [expr {[lindex $vdd_columns 0] - [lindex [columns [place_row $diode_slots 0 0] VDD] 0]}]

    # sense devices outside the walls and clear of every spine, so that no
    # bus runs past one
    set pair_row [place_about $pair_slots 1 end-1 0 0]
    set all_spines [concat {*}[dict values $spines]]
    set sense_edges [dict create \
        OUTP [expr {min([row_left $pair_row] - $inside - $rule(tap_space), \
            [tcl::mathfunc::min {*}$all_spines] - $pitch + $inset) - 2 * $half}] \
        OUTN [expr {max([row_right $pair_row] + $inside + $rule(tap_space), \
            [tcl::mathfunc::max {*}$all_spines] + $pitch - $inset)}]]

    # one axis, far enough right for the widest row
    set axis [expr {max($inside - [dict get $sense_edges OUTP], $rule(well_pdiff) - $diode_left)}]
    foreach {slots first last margin} [list $tail_slots $tail_first $tail_last $inside \
            [lindex $load_slots 0] 1 $load_last $rule(well_pdiff)] {
        set left [row_left [place_about $slots $first $last 0 0]]
        set axis [expr {max($axis, $margin - $left)}]
    }
    dict for {net xs} $spines {
        dict set spines $net [lmap x $xs {expr {$x + $axis}}]
    }
    set vdd_columns [lmap x $vdd_columns {expr {$x + $axis}}]

    # measuring opened each device cell in turn; draw in the top cell from here
    cellname create $cell
    load $cell

    # tail row over the VSS rail: TAIL, CTAIL and VP tracks through it
    set tail [draw_row [place_about $tail_slots $tail_first $tail_last $axis \
        [above_tap $tail_slots $rule(tap)]]]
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
        set span [expr {($net eq "TAIL" ? $rule(tail_contact) : $rule(output_contact)) / 2}]
        dict set spans $net [list [expr {$level - $span}] [expr {$level + $span}]]
    }
    if {[lindex [dict get $spans OUTP] 0] - [lindex [dict get $spans TAIL] 1] < $rule(bus_spread)} {
        error "pair w_um [dict get $pair_a w_um] is too short to keep its contacts apart"
    }
    trim_contacts $pair $spans
    dict for {net level} $levels {
        foreach x [columns $pair $net] {
            contact_via $x $level
        }
    }
    track [dict get $levels TAIL] [columns $pair TAIL]
    track_via2 $axis [dict get $levels TAIL]
    track_via2 $axis $tail_level
    spine $axis $tail_level [dict get $levels TAIL]

    # p-tap walls close round the pair
    set floor [expr {$pair_bar + $rule(tap)}]
    set walls [list [expr {[tap_edge left $floor] - $rule(tap)}] [tap_edge right $floor]]

    # sense devices, each gate bar level with its output's bus
    set senses [dict create]
    foreach net {OUTP OUTN} {
        set slot [dict get $sense $net]
        lassign [dict get $slot geo diff] - diff_bottom
        lassign [dict get $slot geo pad metal] - metal_bottom - metal_top
        set bar [expr {max($metal_top - $metal_bottom, $rule(stack_m1))}]
        set base [expr {[dict get $levels $net] - $bar / 2 - ($metal_bottom - $diff_bottom)}]
        if {$base < [above_tap [list $slot] $floor]} {
            error "pair w_um [dict get $pair_a w_um] leaves no room under the $net bus for its sense device"
        }
        set row [draw_row [place_row [list $slot] [expr {$axis + [dict get $sense_edges $net]}] $base]]
        gate_bars $row
        dict set senses $net $row
    }
    if {[row_right [dict get $senses OUTP]] + $rule(tap_space) > [lindex $walls 0] ||
            [row_left [dict get $senses OUTN]] - $rule(tap_space) < [lindex $walls 1] + $rule(tap)} {
        error "a sense device crowds the pair's walls"
    }

    # output buses across the pair to the spines and the sense gates
    set buses [dict create]
    foreach net {OUTN OUTP} {
        set level [dict get $levels $net]
        set gate [dict get [lindex [dict get $senses $net] 0] x]
        strip_via $gate $level
        dict set buses $net [track $level [concat [columns $pair $net] [dict get $spines $net] $gate]]
        foreach x [dict get $spines $net] {
            track_via2 $x $level
        }
    }

    # CTAIL down to the tail row, VDD out past the end of the gate's bus
    set feeds [dict create]
    set ctail {}
    foreach net {OUTP OUTN} side {-1 1} {
        set row [dict get $senses $net]
        set middle [row_middle $row]
        set x [columns $row CTAIL]
        strip_via $x $middle
        riser $x [dict get $tracks CTAIL] [expr {$middle + $pad}]
        lappend ctail $x
        set x [columns $row VDD]
        set gate [dict get [lindex $row 0] x]
        set feed [expr {$side * max($side * $x, $side * $gate + $pitch)}]
        strip_via $x $middle
        track $middle [list $x $feed]
        dict set feeds $net [list $feed $middle]
    }
    track [dict get $tracks CTAIL] [concat [columns $tail CTAIL] $ctail]

    # p-tap ring: rail, a bar over the tail row, walls round the pair, top
    # and sides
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

    # the sense drains reach the loads' VDD risers over the ring's top
    set join [expr {$ring_top + $rule(tap) / 2}]
    dict for {net feed} $feeds {
        lassign $feed x y
        riser $x $y $join
        set nearest [lsort -integer -index 0 [lmap column $vdd_columns {
            list [expr {abs($column - $x)}] $column
        }]]
        track $join [list $x [lindex $nearest 0 1]]
    }

    # VP rises beside everything on the right
    set vp_x [tcl::mathfunc::max [expr {[lindex [dict get $feeds OUTN] 0] + $pitch}] \
        [expr {[tcl::mathfunc::max {*}$vdd_columns] + $pitch}] {*}[columns $tail VP]]
    track $tail_level [concat [columns $tail VP] $vp_x]

    # load rows on the ring in pairs that share one line of gate pads;
    # between pairs bare gate ends face each other
    set first [dict get [lindex $load_slots 0 1] geo]
    set second [dict get [lindex $load_slots 1 1] geo]
    set shared [expr {[lindex [dict get $first pad contact] 1] - [lindex [dict get $first diff] 3] \
        + [lindex [dict get $second diff] 1] - [lindex [dict get $second pad contact] 1]}]
    set bare [expr {2 * $poly_end + $rule(poly_space)}]
    set skirt [expr {[lindex [dict get $first diff] 1] - [lindex [dict get $first bounds] 1]}]
    set y [expr {max([above_tap [lindex $load_slots 0] $ceiling], $ceiling + $well_ptap + $skirt)}]
    set loads {}
    set vp_bars {}
    set k 0
    foreach slots $load_slots {
        set row [draw_row [place_about $slots 1 $load_last $axis $y]]
        lappend loads $row
        set y [expr {[row_top $row] + ($k % 2 ? $bare : $shared)}]
        if {$k % 2} {
            lappend vp_bars [shared_bar [concat [lindex $loads end-1] $row] VP]
        }
        tie_end [lindex $row 0] left
        tie_end [lindex $row end] right
        incr k
    }

    # diode row over the loads, pads up under the rail
    set diode_row [draw_row [place_row $diode_slots [expr {$axis + $diode_left}] $y]]
    set vp_columns [columns $diode_row VP]
    set bar [dict get [gate_bars $diode_row [dict create VP $vp_columns]] VP]
    lappend vp_bars $bar
    foreach x $vp_columns {
        extend_strip $diode_row $x [lindex $bar 1]
    }
    tie_end [lindex $diode_row 0] left
    tie_end [lindex $diode_row end] right

    # each output drain keeps one cut, at its jog.  in a B row a unit's two
    # jogs run side by side, so the nets take heights as far apart as the
    # contact column allows, each the upper one in every other row.
    set finger [lindex $loads 0 1]
    lassign [dict get $finger geo contact] - low - high
    set apart [expr {($high - $low - $rule(via1_m1)) / 2}]
    set reached [dict create]
    set k 0
    foreach row $loads {
        set middle [row_middle $row]
        set shift [expr {($k % 2 ? 1 : -1) * $apart}]
        set heights [dict create OUTP [expr {$middle + $shift}] OUTN [expr {$middle - $shift}]]
        set spans [dict create]
        dict for {net y} $heights {
            dict set spans $net [list [expr {$y - $rule(output_contact) / 2}] \
                [expr {$y + $rule(output_contact) / 2}]]
        }
        trim_contacts $row $spans
        dict for {net y} $heights {
            foreach x [columns $row $net] spine [dict get $spines $net] {
                jog $x $y $spine
            }
            dict set reached $net $y
        }
        incr k
    }
    foreach net {OUTP OUTN} {
        foreach x [dict get $spines $net] {
            spine $x [dict get $levels $net] [dict get $reached $net]
        }
    }

    # VP: the reference's drains up to the diode's bar and the shared bars
    foreach bar $vp_bars {
        lassign $bar - y0 x1 y1
        paint_rect m1 $x1 $y0 $vp_x $y1
        strip_via $vp_x [expr {($y0 + $y1) / 2}]
    }
    lassign [lindex $vp_bars end] - y0 - y1
    riser $vp_x $tail_level [expr {($y0 + $y1) / 2 + $pad}]

    # VDD: rail over the diode, n-well round it and the loads, and a riser
    # up each VDD column from the ring to the rail
    set rail_bottom [tap_edge up]
    set rail_top [expr {$rail_bottom + $rule(tap)}]
    set rail_middle [expr {$rail_bottom + $rule(tap) / 2}]
    set rows_drawn [concat [list $diode_row] $loads]
    set well_left [expr {[tcl::mathfunc::min {*}[lmap row $rows_drawn {row_left $row}]] - $rule(well_pdiff)}]
    set well_right [expr {[tcl::mathfunc::max {*}[lmap row $rows_drawn {row_right $row}]] + $rule(well_pdiff)}]
    set vdd_rail [tap_strip n [expr {$well_left + $rule(well_tap)}] $rail_bottom \
        [expr {$well_right - $rule(well_tap)}] $rail_top]
    set well_bottom [tcl::mathfunc::min {*}[lmap finger [lindex $loads 0] {
        lindex [at $finger [dict get $finger geo bounds]] 1
    }]]
    paint_rect nwell $well_left $well_bottom $well_right [expr {$rail_top + $rule(well_tap)}]
    foreach x $vdd_columns {
        riser $x [expr {$join - $rule(track) / 2}] [expr {$rail_middle + $pad}]
        strip_via $x $rail_middle
        foreach row $loads {
            strip_via $x [row_middle $row]
        }
    }

    # the dummy past the diode's VP drain has a diffusion of its own; its
    # far column lies on the loads' second VDD riser
    set middle [row_middle $diode_row]
    strip_via [columns $diode_row VDD] $middle
    set finger [lindex $diode_row end]
    contact_via [expr {[dict get $finger x] + [dict get $finger geo reach]}] $middle

    # the CMFB's compensation over the tail and the pair, in metal 4 and 5:
    # its bottom plate on CTAIL through the left sense device's riser, its
    # top plate on VP through VP's riser at the right
    set comp [dict get $devices C1]
    set left [lindex $ctail 0]
    set x0 [expr {$left + $rule(via3) / 2 + $rule(mim_via3) + $rule(mim_m4)}]
    set y0 $rule(mim_m4)
    set x1 [expr {$x0 + [grid [dict get $comp w_um]]}]
    set y1 [expr {$y0 + [grid [dict get $comp l_um]]}]
    if {$x1 + $rule(mim_m4_space) + $rule(via4) / 2 > $vp_x || $y1 + $rule(mim_m4) > $ring_top} {
        error "a compensation of [dict get $comp w_um] by [dict get $comp l_um] um does not fit over the pair"
    }
    lassign [mim $x0 $y0 [dict get $comp w_um] [dict get $comp l_um]] plate strap
    set middle [expr {($y0 + $y1) / 2}]
    lassign [stack_m4 $left $middle] - pad_y0 - pad_y1
    paint_rect m4 [expr {$left - $rule(stack_m4) / 2}] $pad_y0 [lindex $plate 0] $pad_y1
    stack_m5 $vp_x $middle
    lassign $strap - strap_y0 strap_x1 strap_y1
    paint_rect m5 $strap_x1 $strap_y0 [expr {$vp_x + $rule(m5_min) / 2}] $strap_y1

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
