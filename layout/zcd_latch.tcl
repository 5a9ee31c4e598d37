lappend auto_path lib
package require bitsiz::layout

namespace eval ::bitsiz::layout::zcd_latch {
    namespace path ::bitsiz::layout
}

proc ::bitsiz::layout::zcd_latch::check {devices} {
    dict for {name device} $devices {
        set fingers [expr {$name in {M3 M4 M30} ? 2 : 1}]
        if {[dict get $device fingers] != $fingers} {
            error "$name has [dict get $device fingers] fingers; the latch rows are drawn for $fingers"
        }
    }
}

# the sense device's gate is the integrating node, so it is drawn without
# the kit's full-length gate pad and takes one poly contact, made in draw.
# the cell joins the package's list so that generate saves it with the rest.
proc ::bitsiz::layout::zcd_latch::bare_slot {device} {
    namespace upvar ::bitsiz::layout cells cells
    set model [dict get $device model]
    set w [dict get $device w_um]
    set l [dict get $device l_um]
    set key [list $model $w $l bare]
    if {![dict exists $cells $key]} {
        set name [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf 1 m 1 \
            guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]
        set geometry [measure $name $model top 1 0]
        dict set geometry footprint [list $model $w $l]
        dict set cells $key $geometry
    }
    return [dict create name [dict get $device name] g [dict get $device g] \
        d [dict get $device d] s [dict get $device s] geo [dict get $cells $key]]
}

# a bare slot's cell turned a quarter turn about x y, so that its width
# runs along x.  the generator draws the cell symmetric about its centre, so
# the turned diffusion is the slot's with x and y exchanged.  returns that
# diffusion and the heights of the two contact rows.
proc ::bitsiz::layout::zcd_latch::lay_flat {slot x y} {
    set geo [dict get $slot geo]
    box values 0 0 0 0
    getcell [dict get $geo name] 90 child 0 0 parent $x $y
    lassign [dict get $geo diff] x0 y0 x1 y1
    set reach [dict get $geo reach]
    return [dict create \
        diff [list [expr {$x + $y0}] [expr {$y + $x0}] [expr {$x + $y1}] [expr {$y + $x1}]] \
        low [expr {$y - $reach}] high [expr {$y + $reach}]]
}

# the foot of the n-well under the hold device and the mirror when the
# p-tap bar over the stack starts at height bar, found as draw places the
# rows between, without drawing them
proc ::bitsiz::layout::zcd_latch::well_foot {bar pair_slots switch_slots lower_slots} {
    namespace upvar ::bitsiz::layout rule rule
    set floor [expr {$bar + $rule(tap)}]
    set base [expr {max([above_tap $pair_slots $floor], [above_tap $switch_slots $floor])}]

    # ring top over the pair, its pads below
    set edges {}
    foreach finger [place_row $pair_slots 0 $base] {
        lassign [at $finger [dict get $finger geo diff]] - - - diff_top
        lassign [at $finger [dict get $finger geo bounds]] - - - bounds_top
        lappend edges [expr {$diff_top + $rule(tap_space)}] [expr {$bounds_top + $rule(poly_tap)}]
    }
    set ceiling [expr {[tcl::mathfunc::max {*}$edges] + $rule(tap)}]
    return [expr {[above_tap $lower_slots $ceiling] - $rule(well_pdiff)}]
}

# the latch, bottom to top: the tail and limit stack on the VSS rail, with
# one finger of the set sink at its Y end and the replica diode past its T
# end, the tail sink lying on its side over the stack's left end with the
# set sink's other finger standing on it under the hold drain, the input
# pair in its p-tap ring with the enable switch beside it, the hold device
# and the mirror row, the VDD rail, the logic pmos row with the sense device
# beside the sense switch, and the logic nmos under a second VSS rail, with
# the leakage replica among them over the sense device.  X climbs in one
# column from the pair through the mirror's shared drain to the sense gate.
# each logic nmos stands over its pmos partner and a met1 strap joins the
# two gates.  Y crosses the logic on met4, and C comes down the right edge
# to a track along the VSS rail.  returns the met1 or met2 rectangle of each
# port.
proc ::bitsiz::layout::zcd_latch::draw {devices} {
    namespace upvar ::bitsiz::layout rule rule
    set cell [namespace tail [namespace current]]
    set pad [expr {$rule(via1_m1) / 2}]

    # channel tracks clear the met2 pad of a via stack between them
    set pitch [expr {($rule(stack_m2) + $rule(track)) / 2 + $rule(m1_space)}]

    # via3 with its met3 landing, and the met4 lane it opens onto
    set cut [grid 0.32]
    set landing [grid 0.38]
    set lane [grid 0.34]

    # the sense gate's contact: poly and li reach 0.08 um past the ends of
    # the cut, poly 0.05 um past its sides
    set cut_end [grid 0.08]
    set poly_half [expr {$rule(mcon) / 2 + [grid 0.05]}]

    # a finger conducts either way, so some are turned end for end
    set swap {{slot} {dict merge $slot [dict create d [dict get $slot s] s [dict get $slot d]]}}
    set pick {{devices pads names} {
        lmap name $names {::bitsiz::layout::slot [dict get $devices $name] $pads}
    }}
    # via heights a quarter into a row's diffusion, low and high
    set quarters {{fingers} {
        set finger [lindex $fingers 0]
        lassign [::bitsiz::layout::at $finger [dict get $finger geo diff]] - low - high
        set quarter [expr {($high - $low) / 4}]
        list [expr {$low + $quarter}] [expr {$high - $quarter}]
    }}
    set named {{fingers} {
        set result [dict create]
        foreach finger $fingers {
            dict set result [dict get $finger name] $finger
        }
        return $result
    }}
    set lift {{x y cut landing lane} {
        ::bitsiz::layout::centered via3 $x $y $cut
        ::bitsiz::layout::centered m3 $x $y $landing
        ::bitsiz::layout::centered m4 $x $y $lane
    }}
    # a contact span of one cut about each net's level
    set spans {{levels} {
        set half [expr {$::bitsiz::layout::rule(output_contact) / 2}]
        set result [dict create]
        dict for {net level} $levels {
            dict set result $net [list [expr {$level - $half}] [expr {$level + $half}]]
        }
        return $result
    }}

    # rows, placed at height 0 until their floors are known.  the mirror
    # stands at the right end of its row, the hold device at the left.
    set hold_slots [list [apply $swap [slot [dict get $devices M14] bottom]]]
    set mirror_slots [apply $pick $devices bottom {M4 M3 M3 M4}]
    set upper_slots [concat [apply $pick $devices top {M17 M16 M24 M21 M20 M9}] \
        [list [apply $swap [bare_slot [dict get $devices M10]]]] \
        [apply $pick $devices top M26]]
    set left $rule(well_pdiff)
    set upper_columns [place_row $upper_slots $left 0]
    set width [expr {[row_right $upper_columns] + $rule(well_pdiff)}]
    set placed [place_row $mirror_slots 0 0]
    set mirror_left [expr {$width - $rule(well_pdiff) - [row_right $placed] + [row_left $placed]}]
    set mirror_columns [place_row $mirror_slots $mirror_left 0]
    if {[row_right [place_row $hold_slots $left 0]] + $rule(diff_space) > $mirror_left} {
        error "the hold device crowds the mirror"
    }

    # pair under the mirror's shared drain, the stack's tail end under the
    # pair's, and the enable switch over the stack's middle.  one finger of
    # the set sink shares the stack's Y column.
    set pair_a [dict get $devices M1]
    set pair_slots [list [dummy $pair_a VSS bottom] {*}[apply $pick $devices bottom {M1 M2}] \
        [dummy $pair_a VSS bottom]]
    set drain [columns $mirror_columns X]
    set pair_left [expr {$drain - [columns [place_row $pair_slots 0 0] X]}]
    set stack_slots [apply $pick $devices bottom {M30 M13 M12 M11 M7 M6 M5}]
    set stack_left [expr {[columns [place_row $pair_slots $pair_left 0] T] \
        - [columns [place_row $stack_slots 0 0] T]}]
    set stack_columns [place_row $stack_slots $stack_left 0]
    if {[row_left $stack_columns] < $rule(well_pdiff)} {
        error "the stack runs past the left edge of the cell"
    }
    set switch_slots [apply $pick $devices top M8]
    set switch_column [columns [list [dict get [apply $named $stack_columns] M7]] N]
    set switch_left [expr {$switch_column + [lindex [dict get [lindex $switch_slots 0] geo diff] 0] \
        + [dict get [lindex $switch_slots 0] geo reach]}]

    # logic nmos, each under the gate of its pmos partner
    set partners {M19 M17 M18 M16 M25 M24 M23 M21 M22 M20 M15 M9 M27 M26}
    set upper_named [apply $named $upper_columns]
    set logic_slots {}
    set logic_lefts {}
    set edge {}
    foreach {name partner} $partners {
        set slot [slot [dict get $devices $name] bottom]
        if {$name in {M25 M23}} {
            set slot [apply $swap $slot]
        }
        set half [lindex [dict get $slot geo diff] 2]
        set center [dict get $upper_named $partner x]
        if {$edge ne {} && $center - $half < $edge + $rule(diff_space)} {
            error "logic nmos $name crowds its neighbour under $partner"
        }
        set edge [expr {$center + $half}]
        lappend logic_slots $slot
        lappend logic_lefts [expr {$center - $half}]
    }

    # the leakage devices.  the tail sink lies on its side, and the replica
    # stands over the sense gate's contact, where the kit's full-length pad
    # would add to X; both are bare and take one poly contact each, made in
    # draw.  the set sink's second finger has its pad up and its drain and
    # source in li.
    set sink [bare_slot [dict get $devices M31]]
    set second_slot [slot [dict get $devices M30] top 0]
    set diode_slots [list [slot [dict get $devices M29] bottom]]
    set replica_slot [bare_slot [dict get $devices M28]]

    # measuring opened each device cell in turn; draw in the top cell from here
    cellname create $cell
    load $cell

    # stack on the VSS rail, one BIAS bar under it and the set sink's C pad
    # beside that
    set stack_base [above_tap $stack_slots $rule(tap)]
    set stack [draw_row [place_row $stack_slots $stack_left $stack_base]]
    set stack_bars [gate_bars $stack]
    lassign [apply $quarters $stack] - stack_level

    # the set sink's second finger stands on the tail sink, and the well
    # over the hold device must clear it.  the rows from the bar up keep
    # their spacing, so the bar rises by what the well would lack.
    lassign [dict get $sink geo diff] x0 - x1 -
    set second_base [expr {[row_top $stack] + 2 * $rule(diff_space) + $x1 - $x0}]
    lassign [dict get $second_slot geo diff] - y0 - y1
    set second_top [expr {$second_base + $y1 - $y0}]
    set lower_slots [concat $hold_slots $mirror_slots]
    set bar [tap_edge up]
    set foot [well_foot $bar $pair_slots $switch_slots $lower_slots]
    set short [expr {$second_top + $rule(well_ndiff) - $foot}]

    # pair and enable switch on the p-tap bar over the stack
    set bar [expr {$bar + max(0, $short)}]
    set floor [expr {$bar + $rule(tap)}]
    set base [expr {max([above_tap $pair_slots $floor], [above_tap $switch_slots $floor])}]
    set pair [draw_row [place_row $pair_slots $pair_left $base]]
    set pair_bars [gate_bars $pair]
    lassign [apply $quarters $pair] middle_low
    set finger [lindex $pair 1]
    lassign [at $finger [dict get $finger geo contact]] - - - pair_top
    set pair_top [expr {$pair_top - $rule(output_contact) / 2}]

    # p-tap ring round the pair
    set walls [list [expr {[tap_edge left $floor] - $rule(tap)}] [tap_edge right $floor]]
    set ring_top [tap_edge up]
    set ceiling [expr {$ring_top + $rule(tap)}]
    set ring_right [expr {[lindex $walls 1] + $rule(tap)}]

    set switch [draw_row [place_row $switch_slots $switch_left $base]]
    set switch_bar [dict get [gate_bars $switch] EN]
    lassign [bar_center $switch_bar] - switch_level
    if {[row_right $switch] + $rule(tap_space) > [lindex $walls 0]} {
        error "the enable switch crowds the pair's ring"
    }

    # tail sink on its side over the stack's left end, beside the bar.  the
    # lvt implant stands 0.18 um round a gate, and this gate runs the whole
    # width of the diffusion, so the finger keeps that far from the cell's
    # edge.  the unturned diffusion's corner gives the centre, its x and y
    # exchanged.
    lassign [dict get $sink geo diff] x0 y0 - -
    set implant [grid 0.18]
    set flat [lay_flat $sink [expr {$implant - $y0}] [expr {[row_top $stack] + $rule(diff_space) - $x0}]]
    lassign [dict get $flat diff] - - sink_right -
    set sink_low [dict get $flat low]
    set sink_high [dict get $flat high]

    # its gate's contact, at the right end and as low as the low row's li
    # allows, under the enable switch; the contact keeps the kit's own
    # distance from diffusion, read off the set sink's pad
    set geo [dict get [lindex $stack 0] geo]
    set apart [expr {[lindex [dict get $geo diff] 1] - [lindex [dict get $geo pad contact] 3]}]
    set sink_gate_x [expr {$sink_right + $apart + $rule(mcon) / 2}]
    set sink_gate_y [expr {$sink_low + $rule(mcon) + $rule(li_space) + $cut_end}]
    paint_rect poly $sink_right [expr {$sink_gate_y - $poly_half}] \
        [expr {$sink_gate_x + $rule(mcon) / 2 + $cut_end}] [expr {$sink_gate_y + $poly_half}]
    centered pc $sink_gate_x $sink_gate_y $rule(mcon)
    centered li $sink_gate_x $sink_gate_y $rule(mcon) [expr {$rule(mcon) + 2 * $cut_end}]
    centered mcon $sink_gate_x $sink_gate_y $rule(mcon)
    centered m1 $sink_gate_x $sink_gate_y $rule(via1) $rule(via1_m1)
    set finger [lindex $switch 0]
    if {$sink_gate_y + $rule(mcon) / 2 + $cut_end + $rule(li_space) >
            [lindex [at $finger [dict get $finger geo column_li]] 1]} {
        error "the tail sink's gate contact crowds the enable switch"
    }
    set bar_left [expr {$sink_gate_x + $rule(mcon) / 2 + $rule(contact_tap)}]

    # replica diode past the stack's T end, its drain joined to its gate bar
    set diode [draw_row [place_row $diode_slots [expr {[row_right $stack] + $rule(diff_space)}] $stack_base]]
    if {[row_right $diode] + $rule(tap_space) > [lindex $walls 1]} {
        error "the replica diode crowds the pair's ring"
    }
    set diode_bar [dict get [gate_bars $diode [dict create C [columns $diode C]]] C]
    extend_strip $diode [columns $diode C] [lindex [bar_center $diode_bar] 1]
    extend_strip $diode [columns $diode VSS] [expr {$bar + $rule(tap) / 2}]

    # T: the tail sink's low row to the pair's tail column on met3, across
    # the C and N risers
    set riser_column [expr {$switch_column - $rule(track) - $rule(m1_space)}]
    set x [expr {$riser_column - $pitch}]
    centered mcon $x $sink_low $rule(mcon)
    stack $x $sink_low
    set tail [columns $pair T]
    run $sink_low $x $tail
    track_via2 $tail $sink_low

    # N: the set sink's source column up to the tail sink's high row, and li
    # from that row to the enable switch's N column
    set x [lindex [columns $stack N] 0]
    extend_strip $stack $x [expr {$sink_high + $rule(via1_m1) / 2}]
    centered mcon $x $sink_high $rule(mcon)
    paint_rect li $sink_right [expr {$sink_high - $rule(mcon) / 2}] \
        [expr {$switch_column + $rule(mcon) / 2}] [expr {$sink_high + $rule(mcon) / 2}]

    # second finger of the set sink on the tail sink, its drain under the
    # hold drain, and li down from its source to the high row.  the hold
    # device's pad poly ends just over the finger's left corner, so the
    # finger moves right until its diffusion keeps 0.075 um from that poly.
    set finger [lindex [place_row $hold_slots $left 0] 0]
    lassign [at $finger [dict get $finger geo pad poly]] - - pad_right -
    set placed [place_row [list $second_slot] 0 0]
    set x [expr {max([columns [list $finger] Y] - [columns $placed Y], \
        $pad_right + [grid 0.075] - [row_left $placed])}]
    set second [draw_row [place_row [list $second_slot] $x $second_base]]
    lassign [apply $quarters $second] second_low
    set x [columns $second N]
    paint_rect li [expr {$x - $rule(mcon) / 2}] [expr {$sink_high - $rule(mcon) / 2}] \
        [expr {$x + $rule(mcon) / 2}] [row_middle $second]

    # C: a track along the VSS rail, with risers to the set sink's pad, the
    # diode's bar and the tail sink's contact, that one on up to a met1 run
    # under the second finger; the run comes down from the end of its pad
    # away from Y.  the replica's C joins the track at the right edge.
    set rail_level [expr {$rule(tap) / 2}]
    set edge [expr {$width - $landing}]
    set finger [lindex $second 0]
    lassign [at $finger [dict get $finger geo pad metal]] - - pad_right pad_top
    set level [expr {([lindex [dict get $flat diff] 3] + $second_base) / 2}]
    paint_rect m1 [expr {$pad_right - $rule(via1)}] [expr {$level - $rule(via1_m1) / 2}] \
        $pad_right $pad_top
    paint_rect m1 [expr {$pad_right - $rule(via1)}] [expr {$level - $rule(via1_m1) / 2}] \
        $riser_column [expr {$level + $rule(via1_m1) / 2}]
    strip_via $riser_column $level
    strip_via $riser_column $sink_gate_y
    riser $riser_column $rail_level [expr {$level + $pad}]
    set xs [list $riser_column $edge]
    foreach gate_bar [list [dict get $stack_bars C] $diode_bar] {
        lassign [bar_center $gate_bar] x y
        strip_via $x $y
        riser $x $rail_level [expr {$y + $pad}]
        lappend xs $x
    }
    track $rail_level $xs

    # hold device and mirror over the ring, pads down
    set lower_base [above_tap [concat $hold_slots $mirror_slots] $ceiling]
    set hold [draw_row [place_row $hold_slots $left $lower_base]]
    set mirror [draw_row [place_row $mirror_slots $mirror_left $lower_base]]
    set lower [concat $hold $mirror]
    set well_bottom [expr {$lower_base - $rule(well_pdiff)}]
    if {$second_top + $rule(well_ndiff) > $well_bottom} {
        error "the set sink's second finger crowds the n-well"
    }
    set hold_bar [dict get [gate_bars $hold] EN]
    set mirror_bar [dict get [gate_bars $mirror [dict create A [columns $mirror A]]] A]
    lassign [bar_center $mirror_bar] - lower_pads
    lassign [apply $quarters $lower] lower_low lower_high

    # VDD rail between the two pmos rows.  the pfet cells' bounds take in
    # their n-well, so the rail keeps its spacing from the diffusion itself.
    lassign [at [lindex $lower 0] [dict get [lindex $lower 0] geo diff]] - - - lower_top
    set rail_bottom [expr {$lower_top + $rule(tap_space)}]
    set rail_top [expr {$rail_bottom + $rule(tap)}]
    set rail_middle [expr {$rail_bottom + $rule(tap) / 2}]

    # logic pmos row, pads up; the two Q gates of the first island keep
    # separate bars because the Y gate sits between them
    set upper [draw_row [place_row $upper_slots $left [expr {$rail_top + $rule(tap_space)}]]]
    set upper_named [apply $named $upper]
    set upper_bars [dict create]
    foreach group {M17 M16 M24 {M21 M20 M9} M26} {
        set fingers [lmap name $group {dict get $upper_named $name}]
        set bars [gate_bars $fingers]
        foreach finger $fingers {
            dict set upper_bars [dict get $finger name] [dict get $bars [dict get $finger g]]
        }
    }
    lassign [apply $quarters $upper] upper_low upper_high
    set sense [dict get $upper_named M10]

    # channel tracks, the lowest on the pmos gate bars
    lassign [bar_center [dict get $upper_bars M17]] - channel_low
    set channel_middle [expr {$channel_low + $pitch}]
    set channel_high [expr {$channel_low + 2 * $pitch}]

    # logic nmos row, pads down onto the channel
    set first [lindex $logic_slots 0]
    set logic_base [expr {$channel_high + [lindex [dict get $first geo diff] 1] \
        - [lindex [dict get $first geo pad metal] 3] + $rule(stack_m1) / 2}]
    set logic {}
    foreach slot $logic_slots x $logic_lefts {
        lappend logic {*}[draw_row [place_row [list $slot] $x $logic_base]]
    }
    set logic_named [apply $named $logic]
    set logic_bars [dict create]
    foreach finger $logic {
        dict set logic_bars [dict get $finger name] [lindex [gate_bars [list $finger]] 1]
    }
    lassign [apply $quarters $logic] logic_low logic_high

    # gate straps across the channel
    set straps [dict create]
    foreach {name partner} $partners {
        lassign [at [dict get $logic_named $name] [dict get $logic_named $name geo pad metal]] x0 - x1 -
        set low [lindex [dict get $upper_bars $partner] 1]
        set high [lindex [dict get $logic_bars $name] 3]
        dict set straps $name [paint_rect m1 $x0 $low $x1 $high]
    }

    # second VSS rail over the logic nmos
    set top_bottom [tap_edge up]
    set top_middle [expr {$top_bottom + $rule(tap) / 2}]

    # the drains of X and Y and the columns beside the sense gate keep one
    # cut of contact, so that less li runs along the gates.  the pair's
    # other columns match, to keep the pair symmetric.
    trim_contacts $pair [apply $spans [list X $pair_top A $pair_top T $middle_low]]
    trim_contacts $mirror [apply $spans [list X $lower_low]]
    trim_contacts [list $sense] [apply $spans [list S $upper_high Y $upper_high]]
    trim_contacts [lrange $stack 0 1] [apply $spans [list Y $stack_level]]
    trim_contacts $second [apply $spans [list Y $second_low]]
    trim_contacts $hold [apply $spans [list Y $lower_high]]
    trim_contacts [list [dict get $logic_named M15]] [apply $spans [list Y $logic_low]]

    # X: the sense gate's contact, level with the pads of the logic pmos
    set gate [expr {[lindex [at $sense [dict get $sense geo pad poly]] 0] + $poly_half}]
    set neighbour [dict get $upper_named M9]
    lassign [at $neighbour [dict get $neighbour geo pad contact]] - contact_low - contact_high
    set contact [expr {($contact_low + $contact_high) / 2}]
    lassign [at $sense [dict get $sense geo diff]] - - - sense_top
    paint_rect poly [expr {$gate - $poly_half}] $sense_top \
        [expr {$gate + $poly_half}] [expr {$contact_high + $cut_end}]
    centered pc $gate $contact $rule(mcon)
    centered li $gate $contact $rule(mcon) [expr {$rule(mcon) + 2 * $cut_end}]
    centered mcon $gate $contact $rule(mcon)
    strip_via $gate $contact

    # X up from the pair past the mirror's drain, over the rail, along the
    # gap above it and over the sense gate.  the wire is met2 at its least
    # width, which takes a twentieth of a femtofarad off X.
    set drain [columns $mirror X]
    contact_via $drain $pair_top
    contact_via $drain $lower_low
    foreach {x y} [list $drain $pair_top $drain $lower_low $gate $contact] {
        centered m2 $x $y $rule(via1) $rule(via1_m1)
    }
    set gap [expr {$rail_top + $rule(tap_space) / 2}]
    set thin [grid 0.14]
    paint_rect m2 [expr {$drain - $thin / 2}] [expr {$pair_top - $pad}] \
        [expr {$drain + $thin / 2}] [expr {$gap + $thin / 2}]
    paint_rect m2 [expr {$drain - $thin / 2}] [expr {$gap - $thin / 2}] \
        [expr {$gate + $thin / 2}] [expr {$gap + $thin / 2}]
    paint_rect m2 [expr {$gate - $thin / 2}] [expr {$gap - $thin / 2}] \
        [expr {$gate + $thin / 2}] [expr {$contact + $pad}]

    # leakage replica over the sense device, the same bare cell, with its
    # well reaching up past the pmos row between the clear and output nmos.
    # the rail's p-tap keeps 0.13 um from that well.
    lassign [dict get $replica_slot geo diff] x0 y0 - -
    set head [lindex [dict get $replica_slot geo bounds] 3]
    set tap_well [grid 0.13]
    set replica [draw_row [place_row [list $replica_slot] [expr {[dict get $sense x] + $x0}] \
        [expr {$top_bottom - $tap_well - $head + $y0}]]]
    set finger [lindex $replica 0]
    lassign [at $finger [dict get $finger geo bounds]] well_left - well_right well_head
    foreach nmos $logic {
        lassign [at $nmos [dict get $nmos geo diff]] x0 - x1 -
        if {$x1 + $rule(well_ndiff) > $well_left && $x0 - $rule(well_ndiff) < $well_right} {
            error "the replica's well crowds logic nmos [dict get $nmos name]"
        }
    }
    lassign [apply $quarters $replica] replica_low

    # its gate's contact at the right end, below the diffusion, far along
    # from the sense gate's; the contact keeps the kit's distance from
    # p diffusion, read off the hold device's pad
    set geo [dict get [lindex $hold 0] geo]
    set apart [expr {[lindex [dict get $geo diff] 1] - [lindex [dict get $geo pad contact] 3]}]
    set gate_x [expr {[lindex [at $finger [dict get $finger geo pad poly]] 2] - $poly_half}]
    lassign [at $finger [dict get $finger geo diff]] - replica_foot - -
    set gate_y [expr {$replica_foot - $apart - $rule(mcon) / 2}]
    paint_rect poly [expr {$gate_x - $poly_half}] [expr {$gate_y - $rule(mcon) / 2 - $cut_end}] \
        [expr {$gate_x + $poly_half}] $replica_foot
    centered pc $gate_x $gate_y $rule(mcon)
    centered li $gate_x $gate_y $rule(mcon) [expr {$rule(mcon) + 2 * $cut_end}]
    centered mcon $gate_x $gate_y $rule(mcon)
    if {$gate_y - $rule(mcon) / 2 - $cut_end < $contact_high + $cut_end + $rule(poly_space)} {
        error "the replica's gate contact crowds the sense gate's"
    }

    # VDD from the replica's source and, on met1, its gate to the rail, on a
    # met3 spine midway between the sense drain's Y landing and the C spine
    # at the edge
    set x [columns $replica VDD]
    set spine_x [expr {([columns [list $sense] Y] + $edge) / 2}]
    centered mcon $x $replica_low $rule(mcon)
    stack $x $replica_low
    paint_rect m1 [expr {$gate_x - $rule(via1) / 2}] [expr {$gate_y - $rule(via1_m1) / 2}] \
        [expr {$x + $rule(stack_m1) / 2}] $replica_low
    run $replica_low $x $spine_x
    spine $spine_x $rail_middle $replica_low
    stack $spine_x $rail_middle

    # C from the replica's drain up its column on met3, on met4 along the
    # top rail to the right edge, and down on met3 to the track along the
    # VSS rail.  met4 lower down would run beside Y's lane.
    set x [columns $replica C]
    centered mcon $x $replica_low $rule(mcon)
    stack $x $replica_low
    paint_rect m3 [expr {$x - $landing / 2}] [expr {$replica_low - $landing / 2}] \
        [expr {$x + $landing / 2}] [expr {$top_middle + $landing / 2}]
    foreach column [list $x $edge] {
        apply $lift $column $top_middle $cut $landing $lane
    }
    paint_rect m4 [expr {$x - $lane / 2}] [expr {$top_middle - $lane / 2}] \
        [expr {$edge + $lane / 2}] [expr {$top_middle + $lane / 2}]
    spine $edge $rail_level $top_middle
    track_via2 $edge $rail_level

    # A up to the mirror's gate bar, which its drains join
    set x [columns $pair A]
    contact_via $x $pair_top
    riser $x [expr {$pair_top - $pad}] [expr {$lower_pads + $pad}]
    strip_via $x $lower_pads
    foreach column [columns $mirror A] {
        extend_strip $mirror $column $lower_pads
    }

    # T and N straight up from the stack
    set x [columns $pair T]
    strip_via $x $stack_level
    contact_via $x $middle_low
    riser $x [expr {$stack_level - $pad}] [expr {$middle_low + $pad}]
    set x [columns $switch N]
    strip_via $x $stack_level
    strip_via $x $middle_low
    riser $x [expr {$stack_level - $pad}] [expr {$middle_low + $pad}]

    # S: li across the gap between the sense switch and the sense device
    set top [columns $upper S]
    lassign [dict get $sense geo column_li] x0 - x1 -
    paint_rect li [lindex $top 0] [expr {$upper_high - $rule(output_contact) / 2}] \
        [expr {[lindex $top 1] + ($x1 - $x0) / 2}] [expr {$upper_high + $rule(output_contact) / 2}]

    # QB on the high channel track
    set x [columns $upper QB]
    strip_via $x $upper_high
    riser $x [expr {$upper_high - $pad}] [expr {$channel_high + $pad}]
    set drains [columns [list [dict get $logic_named M19] [dict get $logic_named M18]] QB]
    foreach drain $drains {
        strip_via $drain $logic_low
        riser $drain $channel_high [expr {$logic_low + $pad}]
    }
    set gate [dict get $logic_named M23 x]
    strip_via $gate $channel_high
    track $channel_high [concat $x $drains $gate]

    # Q on the low channel track; the nmos drains come down past the end of QB
    set x [columns $upper Q]
    strip_via $x $upper_high
    riser $x [expr {$upper_high - $pad}] [expr {$channel_low + $pad}]
    set drains [columns [list [dict get $logic_named M23] [dict get $logic_named M22]] Q]
    foreach drain $drains {
        strip_via $drain $logic_low
    }
    track $logic_low $drains
    set drain [lindex $drains end]
    riser $drain [expr {$channel_low - $pad}] [expr {$logic_low + $pad}]
    set gates [lmap name {M19 M25} {dict get $logic_named $name x}]
    foreach gate $gates {
        strip_via $gate $channel_low
    }
    track $channel_low [concat $gates $x $drain]

    # EN: a spine from the enable switch's gate to the track over the logic
    # nmos, met2 across to it from the hold gate and the inverter's pmos
    # drain, and one riser past the output drain to the output gates
    set gate [dict get [lindex $switch 0] x]
    set inverter [columns $upper EN]
    set drain [columns [list [dict get $logic_named M25]] EN]
    set output_drain [columns [list [dict get $logic_named M27]] OUT]
    set enable [expr {$output_drain + $rule(stack_m2) / 2 + $rule(m1_space) + $rule(track) / 2}]
    lassign [dict get $upper_bars M26] x0 - x1 -
    if {$enable < $x0 + $pad || $enable > $x1 - $pad} {
        error "the EN riser misses the gate bar of M26"
    }
    strip_via $drain $logic_high
    track $logic_high [list $drain $gate $enable]
    riser $enable [expr {$channel_low - $pad}] [expr {$logic_high + $pad}]
    strip_via $enable $channel_low
    strip_via $inverter $upper_low
    track $upper_low [list $inverter $gate]
    set hold_gate [expr {[lindex $hold_bar 0] + $rule(via1) / 2}]
    strip_via $hold_gate $lower_pads
    riser $hold_gate [expr {$switch_level - $rule(track) / 2}] [expr {$lower_pads + $pad}]
    strip_via $gate $switch_level
    track $switch_level [list $hold_gate $gate]
    foreach level [list $switch_level $upper_low $logic_high] {
        track_via2 $gate $level
    }
    spine $gate $switch_level $logic_high

    # Y: a spine up the hold drain from the stack's end to the gate strap's
    # level, risers from the clear and sense drains, and met4 across.  the
    # second finger's drain comes down in li to a stack onto the spine, as
    # low as the tail sink's high row allows, under the EN track.
    set column [columns $hold Y]
    set drain [columns $stack Y]
    contact_via $drain $stack_level
    track $stack_level [list $drain $column]
    set x [columns $second Y]
    set y [expr {$sink_high + $rule(mcon) + $rule(li_space)}]
    if {$y + $rule(stack_m2) / 2 + $rule(m1_space) > $switch_level - $rule(track) / 2} {
        error "the second finger's Y stack crowds the EN track"
    }
    paint_rect li [expr {$x - $rule(mcon) / 2}] [expr {$y - $rule(mcon) / 2}] \
        [expr {$x + $rule(mcon) / 2}] $second_low
    centered mcon $x $y $rule(mcon)
    stack $x $y
    contact_via $column $lower_high
    foreach level [list $stack_level $lower_high] {
        track_via2 $column $level
    }
    spine $column $stack_level $channel_middle
    set clear [columns [list [dict get $logic_named M15]] Y]
    centered mcon $clear $logic_low $rule(mcon)
    stack $clear $logic_low
    spine $clear $channel_middle $logic_low
    set drain [columns [list $sense] Y]
    contact_via $drain $upper_high
    track_via2 $drain $upper_high
    spine $drain $upper_high $channel_middle
    set gate [dict get $logic_named M18 x]
    stack $gate $channel_middle
    run $channel_middle $gate $column
    foreach x [list $column $clear $drain] {
        apply $lift $x $channel_middle $cut $landing $lane
    }
    paint_rect m4 [expr {$column - $lane / 2}] [expr {$channel_middle - $lane / 2}] \
        [expr {$drain + $lane / 2}] [expr {$channel_middle + $lane / 2}]

    # output
    set top [columns [list [dict get $upper_named M26]] OUT]
    set drain [columns [list [dict get $logic_named M27]] OUT]
    set output [riser $top [expr {$upper_high - $pad}] [expr {$logic_low + $pad}]]
    track $logic_low [list $top $drain]

    # output contact
    strip_via $top $upper_high
    strip_via $drain $logic_low

    # VSS: rails, the bar over the stack and the ring, joined up the left
    # edge.  the rails stop short of the sides by the p+ implant's overhang,
    # so the n-well sets the cell's width.
    set inset [grid 0.125]
    set end [expr {$width - $inset}]
    set vss_rail [tap_strip p $inset 0 $end $rule(tap)]
    tap_strip p $bar_left $bar $end $floor
    tap_strip p $inset $top_bottom $end [expr {$top_bottom + $rule(tap)}]
    lassign $walls wall_left wall_right
    tap_strip p $wall_left $ring_top $ring_right $ceiling
    tap_strip p $wall_left $bar [expr {$wall_left + $rule(tap)}] $ceiling
    tap_strip p $wall_right 0 $ring_right $ceiling
    tie_dummy [lindex $pair 0] left [expr {$wall_left + $rule(tap) / 2}]
    tie_dummy [lindex $pair end] right [expr {$wall_right + $rule(tap) / 2}]
    foreach x [columns $switch VSS] {
        extend_strip $switch $x [expr {$bar + $rule(tap) / 2}]
    }
    foreach x [columns $logic VSS] {
        extend_strip $logic $x $top_middle
    }
    set x [expr {$rule(stack_m2) / 2}]
    stack $x [expr {$rule(tap) / 2}]
    stack $x $top_middle
    spine $x [expr {$rule(tap) / 2}] $top_middle

    # VDD: rail between the pmos rows, sources to it, one n-well round all.
    # the well spans the pfet cells' own wells to their heads, or the gap
    # between the hold device and the mirror and the sense gate's contact
    # leave notches in its edges.  its foot stands 0.18 um under the hold
    # device and the mirror, not under their pads as the kit's wells do, to
    # clear the set sink's second finger; the trim flattened those cells, so
    # their own wells are cut back to it here.
    set vdd_rail [tap_strip n $rule(well_tap) $rail_bottom [expr {$width - $rule(well_tap)}] $rail_top]
    foreach row [list $lower $upper] {
        foreach x [columns $row VDD] {
            extend_strip $row $x $rail_middle
        }
    }
    set well_top [tcl::mathfunc::max {*}[lmap finger $upper {
        lindex [at $finger [dict get $finger geo bounds]] 3
    }]]
    box values 0 [tcl::mathfunc::min {*}[lmap finger $lower {
        lindex [at $finger [dict get $finger geo bounds]] 1
    }]] $width $well_bottom
    erase nwell
    paint_rect nwell 0 $well_bottom $width $well_top
    paint_rect nwell $well_left $well_top $well_right $well_head

    set ports [dict create]
    dict set ports VDD [list m1 $vdd_rail]
    dict set ports VSS [list m1 $vss_rail]
    dict set ports INP [list m1 [dict get $pair_bars INP]]
    dict set ports INN [list m1 [dict get $pair_bars INN]]
    dict set ports BIAS [list m1 [dict get $stack_bars BIAS]]
    dict set ports RST [list m1 [dict get $straps M22]]
    dict set ports OUT [list m2 $output]
    return $ports
}

::bitsiz::layout::generate zcd_latch
