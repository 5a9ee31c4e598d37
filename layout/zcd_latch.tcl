lappend auto_path lib
package require bitsiz::layout

namespace eval ::bitsiz::layout::zcd_latch {
    namespace path ::bitsiz::layout
}

proc ::bitsiz::layout::zcd_latch::check {devices} {
    dict for {name device} $devices {
        set fingers [expr {$name in {M3 M4} ? 2 : 1}]
        if {[dict get $device fingers] != $fingers} {
            error "$name has [dict get $device fingers] fingers; the latch rows are drawn for $fingers"
        }
    }
}

# the latch, bottom to top: the tail and limit stack on the VSS rail, the
# input pair in its p-tap ring with the enable switch beside it, the mirror
# row, the VDD rail, the logic pmos row, and the logic nmos under a second
# VSS rail.  each logic nmos stands over its pmos partner and a met1 strap
# joins the two gates.  Y crosses the logic on met4.  returns the met1 or
# met2 rectangle of each port.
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

    # rows, placed at height 0 until their floors are known
    set lower_slots [concat [apply $pick $devices bottom {M4 M3 M3 M4}] \
        [list [apply $swap [slot [dict get $devices M10] bottom]]]]
    set upper_slots [concat [apply $pick $devices top {M17 M16 M24 M21 M20 M9 M26}] \
        [list [apply $swap [slot [dict get $devices M14] top]]]]
    set left $rule(well_pdiff)
    set lower_columns [place_row $lower_slots $left 0]
    set upper_columns [place_row $upper_slots $left 0]
    set width [expr {max([row_right $lower_columns], [row_right $upper_columns]) + $rule(well_pdiff)}]

    set pair_a [dict get $devices M1]
    set pair_slots [list [dummy $pair_a VSS top] {*}[apply $pick $devices top {M2 M1}] \
        [dummy $pair_a VSS top]]
    set pair_left [expr {[columns $lower_columns X] - [columns [place_row $pair_slots 0 0] X]}]
    set stack_slots [apply $pick $devices bottom {M5 M6 M7 M11 M12 M13}]
    set stack_left [expr {[columns [place_row $pair_slots $pair_left 0] T] \
        - [columns [place_row $stack_slots 0 0] T]}]
    set stack_columns [place_row $stack_slots $stack_left 0]
    set switch_slots [apply $pick $devices top M8]
    set switch_left [expr {[columns $stack_columns N] + [lindex [dict get [lindex $switch_slots 0] geo diff] 0] \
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

    # measuring opened each device cell in turn; draw in the top cell from here
    cellname create $cell
    load $cell

    # stack on the VSS rail, one BIAS bar under it
    set stack [draw_row [place_row $stack_slots $stack_left [above_tap $stack_slots $rule(tap)]]]
    set stack_bars [gate_bars $stack]
    lassign [apply $quarters $stack] - stack_level

    # pair and enable switch on the p-tap bar over the stack
    set bar [tap_edge up]
    set floor [expr {$bar + $rule(tap)}]
    set base [expr {max([above_tap $pair_slots $floor], [above_tap $switch_slots $floor])}]
    set pair [draw_row [place_row $pair_slots $pair_left $base]]
    set pair_bars [gate_bars $pair]
    lassign [apply $quarters $pair] middle_low middle_high

    # p-tap ring round the pair
    set walls [list [expr {[tap_edge left $floor] - $rule(tap)}] [tap_edge right $floor]]
    set ring_top [tap_edge up]
    set ceiling [expr {$ring_top + $rule(tap)}]
    set ring_right [expr {[lindex $walls 1] + $rule(tap)}]

    set switch [draw_row [place_row $switch_slots $switch_left $base]]
    set switch_bar [dict get [gate_bars $switch] EN]
    lassign [bar_center $switch_bar] - switch_level

    # mirror row over the ring, pads down
    set lower [draw_row [place_row $lower_slots $left [above_tap $lower_slots $ceiling]]]
    set lower_bars [gate_bars $lower [dict create A [columns $lower A]]]
    lassign [bar_center [dict get $lower_bars A]] - lower_pads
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
    foreach group {M17 M16 M24 {M21 M20 M9} {M26 M14}} {
        set fingers [lmap name $group {dict get $upper_named $name}]
        set bars [gate_bars $fingers]
        foreach finger $fingers {
            dict set upper_bars [dict get $finger name] [dict get $bars [dict get $finger g]]
        }
    }
    lassign [apply $quarters $upper] upper_low upper_high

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

    # X from the pair straight up to the mirror, across to the sense gate
    set x [columns $pair X]
    strip_via $x $middle_high
    riser $x [expr {$middle_high - $pad}] [expr {$lower_low + $pad}]
    strip_via $x $lower_low
    set gate [expr {[lindex [dict get $lower_bars X] 0] + $pad}]
    track $lower_pads [list $x $gate]
    strip_via $gate $lower_pads

    # A up to the mirror's gate bar, which its drains join
    set x [columns $pair A]
    strip_via $x $middle_high
    riser $x [expr {$middle_high - $pad}] [expr {$lower_pads + $pad}]
    strip_via $x $lower_pads
    foreach column [columns $lower A] {
        extend_strip $lower $column $lower_pads
    }

    # T and N straight up from the stack
    foreach {net row} [list T $pair N $switch] {
        set x [columns $row $net]
        strip_via $x $stack_level
        strip_via $x $middle_low
        riser $x [expr {$stack_level - $pad}] [expr {$middle_low + $pad}]
    }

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

    # EN: one riser past the output drain joins the inverter drains and the
    # gate bars, then a spine takes it down to the enable switch
    set output_drain [columns [list [dict get $logic_named M27]] OUT]
    set enable [expr {$output_drain + $rule(stack_m2) / 2 + $rule(m1_space) + $rule(track) / 2}]
    lassign [dict get $upper_bars M26] x0 - x1 -
    if {$enable < $x0 + $pad || $enable > $x1 - $pad} {
        error "the EN riser misses the gate bar of M26 and M14"
    }
    set x [columns $upper EN]
    strip_via $x $upper_low
    track $upper_low [list $x $enable]
    set drain [columns [list [dict get $logic_named M25]] EN]
    strip_via $drain $logic_high
    track $logic_high [list $drain $enable]
    riser $enable [expr {$upper_low - $pad}] [expr {$logic_high + $pad}]
    strip_via $enable $channel_low
    set x [dict get [lindex $switch 0] x]
    track_via2 $enable $upper_low
    spine $enable $switch_level $upper_low
    track_via2 $enable $switch_level
    track $switch_level [list $x $enable]
    strip_via $x $switch_level

    # S between the sense switch and the sense device
    set top [columns $upper S]
    set bottom [columns $lower S]
    stack $top $upper_high
    spine $top $lower_high $upper_high
    track_via2 $top $lower_high
    track $lower_high [list $top $bottom]
    strip_via $bottom $lower_high

    # Y: a spine from the stack's end past the sense and hold drains, then
    # met4 across the logic to the clear drain and the gate strap
    set column [columns $lower Y]
    set drain [columns $stack Y]
    strip_via $drain $stack_level
    track $stack_level [list $drain $column]
    track_via2 $column $stack_level
    stack $column $lower_high
    set hold [columns [list [dict get $upper_named M14]] Y]
    strip_via $hold $upper_high
    track $upper_high [list $column $hold]
    track_via2 $column $upper_high
    spine $column $stack_level $channel_middle
    set clear [columns [list [dict get $logic_named M15]] Y]
    stack $clear $logic_low
    spine $clear $channel_middle $logic_low
    set gate [dict get $logic_named M18 x]
    stack $gate $channel_middle

    # a via stack alone on met3 falls short of met3's minimum area
    spine $gate [expr {$channel_middle - $pitch / 2}] [expr {$channel_middle + $pitch / 2}]
    foreach x [list $column $clear $gate] {
        apply $lift $x $channel_middle $cut $landing $lane
    }
    paint_rect m4 [expr {$gate - $lane / 2}] [expr {$channel_middle - $lane / 2}] \
        [expr {$column + $lane / 2}] [expr {$channel_middle + $lane / 2}]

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
    tap_strip p $inset $bar $end $floor
    tap_strip p $inset $top_bottom $end [expr {$top_bottom + $rule(tap)}]
    lassign $walls wall_left wall_right
    tap_strip p $wall_left $ring_top $ring_right $ceiling
    tap_strip p $wall_left 0 [expr {$wall_left + $rule(tap)}] $ceiling
    tap_strip p $wall_right $bar $ring_right $ceiling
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

    # VDD: rail between the pmos rows, sources to it, one n-well round all
    set vdd_rail [tap_strip n $rule(well_tap) $rail_bottom [expr {$width - $rule(well_tap)}] $rail_top]
    foreach row [list $lower $upper] {
        foreach x [columns $row VDD] {
            extend_strip $row $x $rail_middle
        }
    }
    lassign [at [lindex $lower 0] [dict get [lindex $lower 0] geo diff]] - well_bottom
    lassign [at [lindex $upper 0] [dict get [lindex $upper 0] geo diff]] - - - well_top
    paint_rect nwell 0 [expr {$well_bottom - $rule(well_pdiff)}] $width [expr {$well_top + $rule(well_pdiff)}]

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
