lappend auto_path lib
package require bitsiz::layout

namespace eval ::bitsiz::layout::zcd_bias {
    namespace path ::bitsiz::layout

    # the unit array, bottom row first, in cells of two fingers that share
    # their drain, one-finger dummies, and branch0's lone finger; {role 1}
    # is one finger of a device that has more.  "|" breaks the diffusion,
    # and the broken rows break in one place.  rows pair off about the gate
    # bars; a dummy must face a dummy or nothing.  the broken pair sits at
    # the bottom, so that the units a gradient moves off their centre are
    # the reference's, which only scale the code, and branches 0 and 1.
    variable plan {
        {dummy branch0 | dummy reference branch1 dummy}
        {dummy {reference 1} | dummy reference}
        {dummy branch5   branch4   branch4   branch5   dummy}
        {dummy branch3   branch5   branch5   branch3   dummy}
        {dummy branch5   reference reference branch5   dummy}
        {dummy branch4   reference reference branch4   dummy}
        {dummy reference branch5   branch5   branch2   dummy}
        {dummy branch2   branch5   branch5   reference dummy}
        {dummy branch4   reference reference branch4   dummy}
        {dummy branch5   reference reference branch5   dummy}
        {dummy branch3   branch5   branch5   branch3   dummy}
        {dummy branch5   branch4   branch4   branch5   dummy}
    }
    variable units {reference branch0 branch1 branch2 branch3 branch4 branch5}

    # the switch groups and inverters of each branch, left to right
    variable band {4 1 5 0 2 3}
}

proc ::bitsiz::layout::zcd_bias::check {devices} {
    variable plan
    variable units
    set counts [dict create]
    foreach roles $plan {
        foreach token $roles {
            lassign $token role count
            if {$count ni {{} 1}} {
                error "array cell {$token} is not a single finger"
            }
            if {$role ni {dummy |}} {
                dict incr counts $role [llength [cell_slots $devices $token top]]
            }
        }
        set names [lmap token $roles {lindex $token 0}]
        if {[llength [lsort -unique [lsearch -all -inline -glob $names branch*]]] > 2} {
            error "array row {$roles} holds more branches than its two tracks"
        }
        if {[llength [lsearch -all $roles |]] > 1} {
            error "array row {$roles} breaks more than once"
        }
    }
    foreach {lower upper} $plan {
        foreach below [kinds $devices $lower] above [kinds $devices $upper] {
            foreach a $below b $above {
                if {[lsort [list $a $b]] eq {dummy live}} {
                    error "a dummy faces a live finger between rows {$lower} and {$upper}"
                }
            }
        }
    }

    set unit [pick $devices reference]
    dict for {name device} $devices {
        set role [dict get $device role]
        set fingers [dict get $device fingers]
        if {$role in $units} {
            foreach key {model w_um l_um} {
                if {[dict get $device $key] != [dict get $unit $key]} {
                    error "$name ($role) differs from the reference in $key"
                }
            }
            set planned [expr {[dict exists $counts $role] ? [dict get $counts $role] : 0}]
            if {$fingers != $planned} {
                error "$name ($role) has $fingers fingers; the array plan holds $planned"
            }
        } elseif {[string match switch* $role] && $fingers != 1 && $fingers % 2} {
            error "$name ($role) needs one finger or an even count to share its columns"
        } elseif {$role in {shunt inverter_p inverter_n} && $fingers != 1} {
            error "$name ($role) must have one finger"
        }
    }
}

proc ::bitsiz::layout::zcd_bias::pick {devices role {terminal {}} {net {}}} {
    dict for {name device} $devices {
        if {[dict get $device role] eq $role &&
                ($terminal eq {} || [dict get $device $terminal] eq $net)} {
            return $device
        }
    }
    error "no $role device with $terminal $net"
}

# a finger conducts either way; turning one sets which column place_row
# puts first
proc ::bitsiz::layout::zcd_bias::turned {slot} {
    dict merge $slot [dict create d [dict get $slot s] s [dict get $slot d]]
}

proc ::bitsiz::layout::zcd_bias::named {fingers name} {
    foreach finger $fingers {
        if {[dict get $finger name] eq $name} {
            return $finger
        }
    }
    error "no finger of $name"
}

# dummies take their pads on the gate bar side like the live fingers, since
# they face dummies and share them; a pad on the far side would push the
# ring out.  the first finger of a cell is turned so that the cell starts at
# VDD after a break as well as beside a neighbour.
proc ::bitsiz::layout::zcd_bias::cell_slots {devices token pads} {
    lassign $token role count
    if {$role eq "dummy"} {
        return [list [dummy [pick $devices reference] VDD $pads]]
    }
    set device [pick $devices $role]
    if {$count eq {}} {
        set count [expr {min(2, [dict get $device fingers])}]
    }
    set slot [slot $device $pads]
    return [lrange [list [turned $slot] $slot] 0 $count-1]
}

proc ::bitsiz::layout::zcd_bias::unit_row {devices roles pads} {
    set segments {{}}
    foreach token $roles {
        if {$token eq "|"} {
            lappend segments {}
        } else {
            lset segments end [concat [lindex $segments end] [cell_slots $devices $token $pads]]
        }
    }
    return $segments
}

# dummy or live, finger by finger, in each segment of a row
proc ::bitsiz::layout::zcd_bias::kinds {devices roles} {
    lmap segment [unit_row $devices $roles top] {
        lmap slot $segment {
            expr {[dict get $slot geo wired] ? "live" : "dummy"}
        }
    }
}

proc ::bitsiz::layout::zcd_bias::place_unit_row {segments left break y} {
    set fingers [place_row [lindex $segments 0] $left $y]
    if {[llength $segments] > 1} {
        lappend fingers {*}[place_row [lindex $segments 1] $break $y]
    }
    return $fingers
}

# li over a dummy's diffusion ties both columns, and a strap at the middle
# of the gate ties its pad.  the cell's own li outline would reach past the
# shared column into the next finger's pad.
proc ::bitsiz::layout::zcd_bias::tie {finger} {
    lassign [at $finger [dict get $finger geo li]] x0 - x1 -
    lassign [at $finger [dict get $finger geo column_li]] c0 y0 c1 y1
    lassign [at $finger [dict get $finger geo pad li]] - p0 - p1
    set x [dict get $finger x]
    set half [expr {($c1 - $c0) / 2}]
    paint_rect li $x0 $y0 $x1 $y1
    if {[dict get $finger geo pads] eq "top"} {
        paint_rect li [expr {$x - $half}] $y1 [expr {$x + $half}] $p0
    } else {
        paint_rect li [expr {$x - $half}] $p1 [expr {$x + $half}] $y0
    }
}

# a branch's switches, lower and upper in turn so that each pair shares its
# E column: BIAS l E u D u E l BIAS
proc ::bitsiz::layout::zcd_bias::switch_slots {devices branch} {
    set device [pick $devices switch$branch d BIAS]
    set lower [slot $device bottom]
    set upper [slot [pick $devices switch$branch s D$branch] bottom]
    if {[dict get $device fingers] == 1} {
        return [list $lower $upper]
    }
    set slots {}
    for {set i 0} {$i < [dict get $device fingers] / 2} {incr i} {
        lappend slots $lower $upper $upper $lower
    }
    return $slots
}

# the pads of two facing rows sit one on the other; one met1 bar joins them
# and runs on left to x for the IREF riser
proc ::bitsiz::layout::zcd_bias::bar {fingers x} {
    namespace upvar ::bitsiz::layout rule rule
    set rect {}
    foreach finger $fingers {
        if {[dict get $finger geo wired]} {
            set rect [union $rect [at $finger [dict get $finger geo pad metal]]]
        }
    }
    lset rect 0 [expr {min([lindex $rect 0], $x - $rule(via1) / 2)}]
    return [paint_rect m1 {*}$rect]
}

# via heights a quarter into a row's diffusion, low and high
proc ::bitsiz::layout::zcd_bias::quarters {fingers} {
    set finger [lindex $fingers 0]
    lassign [at $finger [dict get $finger geo diff]] - low - high
    set quarter [expr {($high - $low) / 4}]
    return [list [expr {$low + $quarter}] [expr {$high - $quarter}]]
}

proc ::bitsiz::layout::zcd_bias::row_foot {fingers} {
    set finger [lindex $fingers 0]
    return [lindex [at $finger [dict get $finger geo diff]] 1]
}

proc ::bitsiz::layout::zcd_bias::middle {rect} {
    lassign $rect - y0 - y1
    return [expr {($y0 + $y1) / 2}]
}

# the unit array in an n-tap ring, with the band of switches and logic under
# it: a pmos row of each branch's switches and inverter pmos, and under it an
# nmos row of each branch's shunt and inverter nmos, with the BIAS diode at
# its end.  each array row carries its two branch drains on met2 tracks to
# met3 spines, one a branch, that drop to the D columns of the switches.
# returns the met1 rectangle of each port.
proc ::bitsiz::layout::zcd_bias::draw {devices} {
    variable plan
    variable band
    namespace upvar ::bitsiz::layout rule rule
    set cell [namespace tail [namespace current]]
    set pad [expr {$rule(via1_m1) / 2}]

    # array rows; the broken rows break in one place so that their columns
    # line up
    set rows {}
    foreach roles $plan {
        lappend rows [unit_row $devices $roles [expr {[llength $rows] % 2 ? "bottom" : "top"}]]
    }
    set wall_left $rule(well_tap)
    set array_left [expr {$wall_left + $rule(tap) + $rule(tap_space)}]
    set array_break $array_left
    foreach segments $rows {
        if {[llength $segments] > 1 && [llength [lindex $segments 0]]} {
            set edge [row_right [place_row [lindex $segments 0] $array_left 0]]
            set array_break [expr {max($array_break, $edge + $rule(diff_space))}]
        }
    }
    set array_right 0
    foreach segments $rows {
        set edge [row_right [place_unit_row $segments $array_left $array_break 0]]
        set array_right [expr {max($array_right, $edge)}]
    }
    set wall_right [expr {$array_right + $rule(tap_space)}]
    set width [expr {$wall_right + $rule(tap) + $rule(well_tap)}]
    set axis [expr {($array_left + $array_right) / 2}]

    # facing pads share their contacts, so the rows stand one pitch apart
    set geo [dict get [slot [pick $devices reference] top] geo]
    set pitch [expr {[middle [dict get $geo pad contact]] - [lindex [dict get $geo diff] 1]}]
    set geo [dict get [slot [pick $devices reference] bottom] geo]
    set pitch [expr {$pitch + [lindex [dict get $geo diff] 1] - [middle [dict get $geo pad contact]]}]

    # between the pairs only bare gate ends meet, with the VDD rail between
    # them
    load [dict get $geo name]
    lassign [dict get $geo diff] x0 - x1 top
    set end [lindex [extent poly $x0 $top $x1 [lindex [dict get $geo bounds] 3]] 3]
    set gap [expr {max($rule(diff_space), 2 * ($end - $top) + $rule(poly_space), 3 * $rule(m1_space))}]

    # band rows: the pmos row centred under the array, each shunt under its
    # branch's E column and each inverter nmos under its pmos
    set upper_slots {}
    foreach branch $band {
        lappend upper_slots {*}[switch_slots $devices $branch] \
            [turned [slot [pick $devices inverter_p d N$branch] bottom]]
    }
    set placed [place_row $upper_slots 0 0]
    set band_left [expr {$axis - ([row_left $placed] + [row_right $placed]) / 2}]
    set placed [place_row $upper_slots $band_left 0]
    set lower_slots {}
    set lower_lefts {}
    foreach branch $band {
        set shunt [slot [pick $devices shunt d E$branch] top]
        set geo [dict get $shunt geo]
        lappend lower_slots $shunt
        lappend lower_lefts [expr {[lindex [columns $placed E$branch] 0] + [dict get $geo reach] \
            - [lindex [dict get $geo diff] 2]}]
        set inverter [turned [slot [pick $devices inverter_n d N$branch] top]]
        set partner [named $placed [dict get [pick $devices inverter_p d N$branch] name]]
        lappend lower_slots $inverter
        lappend lower_lefts [expr {[dict get $partner x] - [lindex [dict get $inverter geo diff] 2]}]
    }
    set edge {}
    foreach slot $lower_slots x $lower_lefts {
        if {$edge ne {} && $x < $edge + $rule(diff_space)} {
            error "[dict get $slot name] crowds its neighbour in the nmos row"
        }
        set edge [row_right [place_row [list $slot] $x 0]]
    }
    set diode [pick $devices diode]
    set diode_slots [lrepeat [dict get $diode fingers] [slot $diode top]]
    # the diode stands clear of the pmos row, for its riser to the rail
    set diode_left [expr {max($edge + $rule(diff_space), [row_right $placed])}]
    if {[row_right [place_row $diode_slots $diode_left 0]] + $rule(tap_space) > $width} {
        error "the band runs past the right edge of the array"
    }

    # measuring opened each device cell in turn; draw in the top cell from here
    cellname create $cell
    load $cell

    # nmos row on the VSS rail, pads up
    set lower_base [above_tap [concat $lower_slots $diode_slots] $rule(tap)]
    set lower {}
    foreach slot $lower_slots x $lower_lefts {
        lappend lower {*}[draw_row [place_row [list $slot] $x $lower_base]]
    }
    set lower_bars [gate_bars $lower]
    set diode [draw_row [place_row $diode_slots $diode_left $lower_base]]
    set diode_bar [dict get [gate_bars $diode [dict create BIAS [columns $diode BIAS]]] BIAS]
    lassign [quarters $lower] - lower_high
    set lower_top [row_top $lower]

    # pmos row over the nmos, pads down; the gate bars, the poly pads and
    # the well each set a least height
    lassign {0 0 0} bar_foot poly_foot well_foot
    foreach slot $upper_slots {
        set geo [dict get $slot geo]
        set foot [lindex [dict get $geo diff] 1]
        lassign [dict get $geo pad metal] - m0 - m1
        set bar_foot [expr {max($bar_foot, $foot - min($m0, $m1 - $rule(stack_m1)))}]
        set poly_foot [expr {max($poly_foot, $foot - [lindex [dict get $geo pad poly] 1])}]
        set well_foot [expr {max($well_foot, $foot - [lindex [dict get $geo bounds] 1])}]
    }
    set base [expr {$lower_top + $rule(well_ndiff) + $well_foot}]
    foreach finger [concat $lower $diode] {
        set pad_top [lindex [at $finger [dict get $finger geo pad poly]] 3]
        set base [expr {max($base, $pad_top + $rule(poly_space) + $poly_foot)}]
    }
    foreach rect [concat [dict values $lower_bars] [list $diode_bar]] {
        set base [expr {max($base, [lindex $rect 3] + $rule(m1_space) + $bar_foot)}]
    }
    set upper [draw_row [place_row $upper_slots $band_left $base]]
    set upper_bars [gate_bars $upper]
    lassign [quarters $upper] upper_low upper_high
    set upper_top [row_top $upper]

    # BIAS rail over the pmos row, and the foot of the n-tap ring over it
    set rail_bottom [expr {$upper_top + $rule(m1_space)}]
    set rail_top [expr {$rail_bottom + $rule(via1_m1)}]
    set rail_middle [expr {($rail_bottom + $rail_top) / 2}]
    set inset [expr {($rule(tap) - $rule(tap_metal)) / 2}]
    set ring_bottom [expr {$rail_top + $rule(m1_space) - $inset}]
    set ring_middle [expr {$ring_bottom + $rule(tap) / 2}]

    # array rows over the ring, a pitch apart in a pair
    set y [above_tap [concat {*}[lindex $rows 0]] [expr {$ring_bottom + $rule(tap)}]]
    set array {}
    foreach segments $rows {
        set row [draw_row [place_unit_row $segments $array_left $array_break $y]]
        lappend array $row
        set y [expr {[llength $array] % 2 ? $y + $pitch : [row_top $row] + $gap}]
    }
    set ring_top [tap_edge up]
    set ceiling [expr {$ring_top + $rule(tap)}]

    # n-tap ring and VDD rails in the gaps between the pairs of rows
    set vdd [tap_strip n $wall_left $ring_top [expr {$wall_right + $rule(tap)}] $ceiling]
    tap_strip n $wall_left $ring_bottom [expr {$wall_right + $rule(tap)}] [expr {$ring_bottom + $rule(tap)}]
    foreach x [list $wall_left $wall_right] {
        tap_strip n $x $ring_bottom [expr {$x + $rule(tap)}] $ceiling
    }
    set floors [list $ring_middle]
    for {set index 1} {$index < [llength $array] - 1} {incr index 2} {
        set bottom [expr {[row_top [lindex $array $index]] + $rule(m1_space)}]
        set top [expr {[row_foot [lindex $array $index+1]] - $rule(m1_space)}]
        set rail [paint_rect m1 [expr {$wall_left + $inset}] $bottom [expr {$wall_right + $rule(tap) - $inset}] $top]
        lappend floors [middle $rail] [middle $rail]
    }
    lappend floors [expr {$ring_top + $rule(tap) / 2}]

    # gate bars, the reference drains up or down to them, the sources to
    # the rails, and the dummies tied off
    set bars {}
    foreach {lower_row upper_row} $array {
        lappend bars [bar [concat $lower_row $upper_row] [dict get [lindex $array 0 0] x]]
    }
    set index 0
    foreach row $array floor $floors {
        set gate [middle [lindex $bars [expr {$index / 2}]]]
        foreach x [columns $row IREF] {
            extend_strip $row $x $gate
        }
        foreach x [columns $row VDD] {
            extend_strip $row $x $floor
        }
        foreach finger $row {
            if {![dict get $finger geo wired]} {
                tie $finger
            }
        }
        incr index
    }

    # IREF: the bars joined over the left end dummies, where no drain track
    # reaches
    set x [dict get [lindex $array 0 0] x]
    foreach rect $bars {
        strip_via $x [middle $rect]
    }
    riser $x [expr {[middle [lindex $bars 0]] - $pad}] [expr {[middle [lindex $bars end]] + $pad}]

    # branch drains: met2 tracks along each row to the spine of the branch,
    # the larger branch low and the smaller high
    set spines [dict create]
    foreach branch $band {
        dict set spines D$branch [list [lindex [columns $upper D$branch] 0] $upper_high]
    }
    foreach row $array {
        set counts [dict create]
        foreach finger $row {
            foreach key {d s} {
                if {[string match {D[0-9]} [dict get $finger $key]]} {
                    dict incr counts [dict get $finger $key]
                }
            }
        }
        set nets [lsort -stride 2 -index 1 -integer -decreasing $counts]
        foreach {net -} $nets level [quarters $row] {
            if {$net eq {}} {
                continue
            }
            lassign [dict get $spines $net] x top
            set xs [columns $row $net]
            foreach column $xs {
                strip_via $column $level
            }
            track $level [concat $xs $x]
            track_via2 $x $level
            dict set spines $net [list $x [expr {max($top, $level)}]]
        }
    }
    dict for {net spine} $spines {
        lassign $spine x top
        spine $x $upper_high $top
    }

    # switches: D columns on the high track under the spine, E columns on
    # the low track and down to the shunt, BIAS columns up to the rail
    foreach branch $band {
        set xs [columns $upper D$branch]
        foreach x $xs {
            strip_via $x $upper_high
        }
        track $upper_high $xs
        track_via2 [lindex $xs 0] $upper_high

        set xs [columns $upper E$branch]
        foreach x $xs {
            strip_via $x $upper_low
        }
        track $upper_low $xs
        set x [lindex $xs 0]
        riser $x [expr {$lower_high - $pad}] [expr {$upper_low + $pad}]
        strip_via $x $lower_high
    }
    foreach x [columns $upper BIAS] {
        extend_strip $upper $x $rail_middle
    }

    # inverters: VDD up to the ring, N down to the nmos and across to the
    # switch gates, and B joined by a strap that the shunt's source meets
    set ports [dict create]
    foreach branch $band {
        set pmos [named $upper [dict get [pick $devices inverter_p d N$branch] name]]
        set nmos [named $lower [dict get [pick $devices inverter_n d N$branch] name]]
        set shunt [named $lower [dict get [pick $devices shunt d E$branch] name]]

        set x [columns [list $pmos] VDD]
        strip_via $x $upper_high
        riser $x [expr {$upper_high - $pad}] [expr {$ring_middle + $pad}]
        strip_via $x $ring_middle

        set x [columns [list $pmos] N$branch]
        strip_via $x $upper_low
        strip_via $x $lower_high
        riser $x [expr {$lower_high - $pad}] [expr {$upper_low + $pad}]
        set gate_bar [dict get $upper_bars N$branch]
        set level [middle $gate_bar]
        foreach finger $upper {
            if {[dict get $finger g] eq "N$branch"} {
                set gate [dict get $finger x]
            }
        }
        strip_via $gate $level
        track $level [list $gate $x]

        lassign [at $shunt [dict get $shunt geo pad metal]] x0 - x1 -
        paint_rect m1 $x0 [lindex [dict get $lower_bars N$branch] 1] $x1 [lindex $gate_bar 3]

        lassign [at $nmos [dict get $nmos geo pad metal]] x0 - x1 -
        set lower_bar [dict get $lower_bars B$branch]
        dict set ports B$branch [list m1 [paint_rect m1 $x0 [lindex $lower_bar 1] $x1 \
            [lindex [dict get $upper_bars B$branch] 3]]]
        set via [expr {$x0 + $rule(via1) / 2}]
        set level [middle $lower_bar]
        set x [columns [list $shunt] B$branch]
        strip_via $x $lower_high
        riser $x [expr {$lower_high - $pad}] $level
        track $level [list $x $via]
        strip_via $via $level

        foreach x [columns [list $nmos] VSS] {
            extend_strip [list $nmos] $x [expr {$rule(tap) / 2}]
        }
    }

    # BIAS: the diode's drains to its bar and a riser up to the rail
    foreach x [columns $diode BIAS] {
        extend_strip $diode $x [middle $diode_bar]
    }
    foreach x [columns $diode VSS] {
        extend_strip $diode $x [expr {$rule(tap) / 2}]
    }
    set x [dict get [lindex $diode 0] x]
    strip_via $x [middle $diode_bar]
    riser $x [expr {[middle $diode_bar] - $pad}] [expr {$rail_middle + $pad}]
    strip_via $x $rail_middle
    set bias [paint_rect m1 [row_left $upper] $rail_bottom [expr {$x + $rule(via1) / 2}] $rail_top]

    # VSS rail under the nmos row; the n-well over the pmos row and the array
    set vss [tap_strip p [grid 0.125] 0 [expr {$width - [grid 0.125]}] $rule(tap)]
    set well_bottom [tcl::mathfunc::min {*}[lmap finger $upper {
        lindex [at $finger [dict get $finger geo bounds]] 1
    }]]
    paint_rect nwell 0 $well_bottom $width [expr {$ceiling + $rule(well_tap)}]

    dict set ports VDD [list m1 $vdd]
    dict set ports VSS [list m1 $vss]
    dict set ports IREF [list m1 [lindex $bars 0]]
    dict set ports BIAS [list m1 $bias]
    return $ports
}

::bitsiz::layout::generate zcd_bias
