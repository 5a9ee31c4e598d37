# a failure must end magic, which otherwise waits on its console
if {[catch {package require bitsiz} problem]} {
    puts stderr "bitsiz::layout: $problem"
    exit 1
}

namespace eval ::bitsiz::layout {
    variable rule
    variable features {}
    variable cells [dict create]
}

units internal
snap internal

proc ::bitsiz::layout::grid {microns} {
    return [expr {round($microns / [cif scale out])}]
}

# rules and drawing sizes.  poly contacts keep 0.235 um from p-taps
# (licon.9), not the 0.19 um of other diffusion.  tap met1 is as wide as a
# via pad so that the VDD vias on the rail leave no notch.
apply {{} {
    variable rule
    foreach {name microns} {
        tap 0.41  tap_contact 0.17  tap_li 0.33  tap_metal 0.32
        diff_space 0.28  tap_space 0.28  poly_tap 0.075  contact_tap 0.235
        poly_space 0.21  li_space 0.17  m1_space 0.14  m3_space 0.3
        mcon 0.17  via1 0.26  via1_m1 0.32  track 0.28  track_pitch 0.42
        via2 0.28  stack_m1 0.32  stack_m2 0.37  stack_m3 0.33  spine 0.3
        well_pdiff 0.18  well_ndiff 0.34  well_tap 0.18  measure_margin 0.1
        output_contact 0.17  tail_contact 1.0  bus_spread 1.5
        via3 0.32  stack_m4 0.5  stack_m3_min 0.5  via4 1.18  m5_min 1.6
        mim_m4 0.14  mim_contact 0.01  mim_m5 0.12  mim_m4_space 1.34  mim_via3 0.08
        mim_contact_space 0.42
    } {
        set rule($name) [grid $microns]
    }
} ::bitsiz::layout}

# drawing primitives

proc ::bitsiz::layout::paint_rect {layer x0 y0 x1 y1} {
    variable features
    box values $x0 $y0 $x1 $y1
    paint $layer
    lappend features [list $layer $x0 $y0 $x1 $y1]
    return [list $x0 $y0 $x1 $y1]
}

proc ::bitsiz::layout::note {layer rect} {
    variable features
    lappend features [list $layer {*}$rect]
}

proc ::bitsiz::layout::centered {layer x y width {height {}}} {
    if {$height eq {}} {
        set height $width
    }
    set x0 [expr {$x - $width / 2}]
    set y0 [expr {$y - $height / 2}]
    return [paint_rect $layer $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $height}]]
}

proc ::bitsiz::layout::union {args} {
    set result {}
    foreach rect $args {
        if {$rect eq {}} {
            continue
        }
        if {$result eq {}} {
            set result $rect
            continue
        }
        lassign $result x0 y0 x1 y1
        lassign $rect a0 b0 a1 b1
        set result [list [expr {min($x0, $a0)}] [expr {min($y0, $b0)}] \
            [expr {max($x1, $a1)}] [expr {max($y1, $b1)}]]
    }
    return $result
}

# a met2 track at height y, long enough for vias at every x given.
proc ::bitsiz::layout::track {y xs} {
    variable rule
    set half [expr {$rule(stack_m2) / 2}]
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - $half}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + $half}]
    set y0 [expr {$y - $rule(track) / 2}]
    return [paint_rect m2 $x0 $y0 $x1 [expr {$y0 + $rule(track)}]]
}

proc ::bitsiz::layout::strip_via {x y} {
    variable rule
    centered m1 $x $y $rule(via1) $rule(via1_m1)
    centered via1 $x $y $rule(via1)
}

proc ::bitsiz::layout::track_via2 {x y} {
    variable rule
    centered m2 $x $y $rule(stack_m2) $rule(track)
    centered via2 $x $y $rule(via2)
    centered m3 $x $y $rule(stack_m3)
}

proc ::bitsiz::layout::stack {x y} {
    variable rule
    centered m1 $x $y $rule(stack_m1)
    centered via1 $x $y $rule(via1)
    centered m2 $x $y $rule(stack_m2)
    centered via2 $x $y $rule(via2)
    centered m3 $x $y $rule(stack_m3)
}

proc ::bitsiz::layout::spine {x y0 y1} {
    variable rule
    set low [expr {min($y0, $y1) - $rule(stack_m3) / 2}]
    set high [expr {max($y0, $y1) + $rule(stack_m3) / 2}]
    centered m3 $x [expr {($low + $high) / 2}] $rule(spine) [expr {$high - $low}]
}

# a met3 run at height y between x0 and x1.
proc ::bitsiz::layout::run {y x0 x1} {
    variable rule
    set low [expr {min($x0, $x1) - $rule(stack_m3) / 2}]
    set high [expr {max($x0, $x1) + $rule(stack_m3) / 2}]
    centered m3 [expr {($low + $high) / 2}] $y [expr {$high - $low}] $rule(spine)
}

# a vertical met2 run between heights y0 and y1.
proc ::bitsiz::layout::riser {x y0 y1} {
    variable rule
    set half [expr {$rule(track) / 2}]
    paint_rect m2 [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

# a met2 run up to met4: via2, a met3 pad of the least area, via3 and a
# met4 pad
proc ::bitsiz::layout::stack_m4 {x y} {
    variable rule
    centered via2 $x $y $rule(via2)
    centered m3 $x $y $rule(stack_m3_min)
    centered via3 $x $y $rule(via3)
    return [centered m4 $x $y $rule(stack_m4)]
}

# the same, on up to a met5 pad through via4
proc ::bitsiz::layout::stack_m5 {x y} {
    variable rule
    stack_m4 $x $y
    centered via4 $x $y $rule(via4)
    return [centered m5 $x $y $rule(m5_min)]
}

# A MIM capacitor between metal 4 and metal 5, its capm2 plate w by l um
# with its lower left corner at x, y: the metal 4 bottom plate round it, a
# row of contacts along its middle and a metal 5 strap over them. Returns
# the bottom plate's and the strap's rectangles.
proc ::bitsiz::layout::mim {x y w l} {
    variable rule
    set x1 [expr {$x + [grid $w]}]
    set y1 [expr {$y + [grid $l]}]
    paint_rect mimcap2 $x $y $x1 $y1
    set plate [paint_rect m4 [expr {$x - $rule(mim_m4)}] [expr {$y - $rule(mim_m4)}] \
        [expr {$x1 + $rule(mim_m4)}] [expr {$y1 + $rule(mim_m4)}]]
    set middle [expr {($y + $y1) / 2}]
    set pitch [expr {$rule(via4) + $rule(mim_contact_space)}]
    set count [expr {max(1, ($x1 - $x - 2 * $rule(mim_contact) + $rule(mim_contact_space)) / $pitch)}]
    set first [expr {($x + $x1) / 2 - (($count - 1) * $pitch) / 2}]
    for {set k 0} {$k < $count} {incr k} {
        centered mim2cc [expr {$first + $k * $pitch}] $middle $rule(via4)
    }
    set half [expr {max($rule(via4) / 2 + $rule(mim_m5), $rule(m5_min) / 2)}]
    set strap [paint_rect m5 [expr {$first - $rule(via4) / 2 - $rule(mim_m5)}] [expr {$middle - $half}] \
        [expr {$first + ($count - 1) * $pitch + $rule(via4) / 2 + $rule(mim_m5)}] [expr {$middle + $half}]]
    return [list $plate $strap]
}

# li contact up to a met2 track: mcon, met1 pad and via1 in one stack.
proc ::bitsiz::layout::contact_via {x y} {
    variable rule
    centered mcon $x $y $rule(mcon)
    strip_via $x $y
}

# tap strip for a ring side or rail: diffusion, contacts, li and met1.
proc ::bitsiz::layout::tap_strip {kind x0 y0 x1 y1} {
    variable rule
    set contact [expr {($rule(tap) - $rule(tap_contact)) / 2}]
    set li [expr {($rule(tap) - $rule(tap_li)) / 2}]
    set metal [expr {($rule(tap) - $rule(tap_metal)) / 2}]
    paint_rect ${kind}sd $x0 $y0 $x1 $y1
    foreach layer [list ${kind}sc mcon] {
        paint_rect $layer [expr {$x0 + $contact}] [expr {$y0 + $contact}] \
            [expr {$x1 - $contact}] [expr {$y1 - $contact}]
    }
    paint_rect li [expr {$x0 + $li}] [expr {$y0 + $li}] [expr {$x1 - $li}] [expr {$y1 - $li}]
    return [paint_rect m1 [expr {$x0 + $metal}] [expr {$y0 + $metal}] \
        [expr {$x1 - $metal}] [expr {$y1 - $metal}]]
}

# device cells

proc ::bitsiz::layout::extent {types x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    select clear
    select area $types
    set bounds [select bbox]
    select clear
    if {$bounds eq {0 0 1 1}} {
        return {}
    }
    return $bounds
}

# geometry of a one-finger device, from the cell the generator drew, in
# coordinates about the cell's centre.
proc ::bitsiz::layout::measure {name model pads wired strips} {
    variable rule
    load $name
    select top cell
    set bounds [box values]
    lassign $bounds left bottom right top
    set kind [string index $model 0]
    set contact ${kind}dc
    set diff [extent ${kind}diff,$contact {*}$bounds]
    lassign $diff - dy0 - dy1
    set column [extent $contact 1 $bottom $right $top]
    set reach [expr {([lindex $column 0] + [lindex $column 2]) / 2}]
    set margin $rule(measure_margin)
    set column_li [extent li [lindex $column 0] [expr {$dy0 - $margin}] \
        [lindex $column 2] [expr {$dy1 + $margin}]]

    set below [list $left $bottom $right [expr {$dy0 - $margin}]]
    set above [list $left [expr {$dy1 + $margin}] $right $top]
    if {$pads eq "top"} {
        lassign [list $above $below] region bare
    } else {
        lassign [list $below $above] region bare
    }
    set pc [extent pc {*}$region]
    set pad [dict create poly [extent poly,pc {*}$region] contact $pc \
        li [union [extent li {*}$region] $pc] metal [extent m1 {*}$region]]

    set geometry [dict create name $name kind $kind pads $pads wired $wired bounds $bounds \
        diff $diff reach $reach pad $pad stem [lindex [extent poly {*}$bare] 2] \
        contact $column column_li $column_li \
        li [union [extent li {*}$bounds] [extent $contact {*}$bounds] [extent pc {*}$bounds]]]
    if {$strips} {
        dict set geometry strip [extent m1 1 [expr {$dy0 - $margin}] $right [expr {$dy1 + $margin}]]
    }
    return $geometry
}

# wired fingers carry met1 on the gate pad and, with strips, on every
# contact; dummies stay in li.
proc ::bitsiz::layout::device_cell {model w l pads wired {strips 1}} {
    variable cells
    set strips [expr {$wired && $strips}]
    set key [list $model $w $l $pads $wired $strips]
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }
    set gate [expr {$wired ? 100 : 0}]
    set vias [expr {$strips ? 100 : 0}]
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $w l $l nf 1 m 1 guard 0 \
        topc [expr {$pads eq "top"}] botc [expr {$pads eq "bottom"}] \
        viasrc $vias viadrn $vias viagate $gate]
    set geometry [measure $name $model $pads $wired $strips]
    dict set geometry footprint [list $model $w $l]
    dict set cells $key $geometry
    return $geometry
}

proc ::bitsiz::layout::slot {device pads {strips 1}} {
    set cell [device_cell [dict get $device model] [dict get $device w_um] \
        [dict get $device l_um] $pads 1 $strips]
    return [dict create name [dict get $device name] g [dict get $device g] \
        d [dict get $device d] s [dict get $device s] geo $cell]
}

proc ::bitsiz::layout::dummy {device net pads} {
    set cell [device_cell [dict get $device model] [dict get $device w_um] \
        [dict get $device l_um] $pads 0]
    return [dict create name dummy g $net d $net s $net geo $cell]
}

proc ::bitsiz::layout::repeat {device pads} {
    set slots {}
    for {set i 0} {$i < [dict get $device fingers]} {incr i} {
        lappend slots [slot $device $pads]
    }
    return $slots
}

# a B B A A B B A: each unit of two fingers is mirrored from the one before.
proc ::bitsiz::layout::common_centroid {first first_pads second second_pads {strips 1}} {
    set slots {}
    for {set i 0} {$i < [dict get $first fingers]} {incr i} {
        set unit [list [slot $first $first_pads $strips] [slot $second $second_pads $strips]]
        if {$i % 2} {
            set unit [lreverse $unit]
        }
        lappend slots {*}$unit
    }
    return $slots
}

# half the fingers of each of two devices, first then second.  two rows in
# opposite orders, one above the other, share one centroid.
proc ::bitsiz::layout::halves {first second pads} {
    set count [dict get $first fingers]
    if {$count % 2 || [dict get $second fingers] != $count} {
        error "[dict get $first name] and [dict get $second name] need one even finger count"
    }
    set slots {}
    foreach device [list $first $second] {
        for {set i 0} {$i < $count / 2} {incr i} {
            lappend slots [slot $device $pads]
        }
    }
    return $slots
}

# rows

proc ::bitsiz::layout::pad_gap {a b layer} {
    set left [dict get $a geo pad $layer]
    set right [dict get $b geo pad $layer]
    if {$left eq {} || $right eq {}} {
        return {}
    }
    set pitch [expr {[dict get $a geo reach] + [dict get $b geo reach]}]
    return [expr {$pitch + [lindex $right 0] - [lindex $left 2]}]
}

proc ::bitsiz::layout::can_share {previous slot} {
    variable rule
    if {[dict get $previous geo footprint] ne [dict get $slot geo footprint]} {
        return 0
    }
    if {[dict get $previous right] ni [list [dict get $slot d] [dict get $slot s]]} {
        return 0
    }
    set pitch [expr {[dict get $previous geo reach] + [dict get $slot geo reach]}]
    if {[dict get $previous geo pads] ne [dict get $slot geo pads]} {
        # a pad beside the bare gate end of its neighbour, close below 0.17 um
        set left [expr {[lindex [dict get $previous geo pad poly] 2] + [dict get $slot geo stem]}]
        set right [expr {[dict get $previous geo stem] - [lindex [dict get $slot geo pad poly] 0]}]
        return [expr {$pitch - max($left, $right) >= $rule(poly_space)}]
    }
    if {[dict get $previous g] eq [dict get $slot g]} {
        return 1
    }
    foreach {layer space} [list poly $rule(poly_space) li $rule(li_space) metal $rule(m1_space)] {
        set gap [pad_gap $previous $slot $layer]
        if {$gap ne {} && $gap < $space} {
            return 0
        }
    }
    return 1
}

# place fingers left to right from diffusion edge x with diffusion bottoms
# at y.  neighbours share a diffusion column wherever the nets allow.
proc ::bitsiz::layout::place_row {slots x y} {
    variable rule
    set fingers {}
    set count [llength $slots]
    for {set i 0} {$i < $count} {incr i} {
        set slot [lindex $slots $i]
        set geo [dict get $slot geo]
        set half [lindex [dict get $geo diff] 2]
        set previous [lindex $fingers end]
        if {$previous ne {} && [can_share $previous $slot]} {
            set left [dict get $previous right]
            set center [expr {[dict get $previous x] + [dict get $previous geo reach] + [dict get $geo reach]}]
        } else {
            set left [dict get $slot d]
            set next [lindex $slots [expr {$i + 1}]]
            if {$next ne {}} {
                set terminals [list [dict get $next d] [dict get $next s]]
                if {[dict get $slot s] ni $terminals && [dict get $slot d] in $terminals} {
                    set left [dict get $slot s]
                }
            }
            if {$previous eq {}} {
                set center [expr {$x + $half}]
            } else {
                set center [expr {[dict get $previous x] + [lindex [dict get $previous geo diff] 2] \
                    + $rule(diff_space) + $half}]
            }
        }
        set right [expr {$left eq [dict get $slot d] ? [dict get $slot s] : [dict get $slot d]}]
        set base [expr {$y - [lindex [dict get $geo diff] 1]}]
        lappend fingers [dict merge $slot [dict create x $center y $base left $left right $right]]
    }
    return $fingers
}

proc ::bitsiz::layout::at {finger rect} {
    if {$rect eq {}} {
        return {}
    }
    lassign $rect x0 y0 x1 y1
    set x [dict get $finger x]
    set y [dict get $finger y]
    return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}

# place fingers first to last of a row centred on x.
proc ::bitsiz::layout::place_about {slots first last x y} {
    set fingers [place_row $slots 0 $y]
    set left [dict get [lindex $fingers $first] x]
    set left [expr {$left - [dict get [lindex $fingers $first] geo reach]}]
    set right [dict get [lindex $fingers $last] x]
    set right [expr {$right + [dict get [lindex $fingers $last] geo reach]}]
    return [place_row $slots [expr {$x - ($left + $right) / 2}] $y]
}

proc ::bitsiz::layout::draw_row {fingers} {
    set drawn {}
    foreach finger $fingers {
        box values 0 0 0 0
        set use [getcell [dict get $finger geo name] child 0 0 parent [dict get $finger x] [dict get $finger y]]
        lappend drawn [dict merge $finger [dict create use $use]]
        note diff [at $finger [dict get $finger geo diff]]
        note poly [at $finger [dict get $finger geo bounds]]
        foreach {layer type} {contact pc li li metal m1} {
            set rect [at $finger [dict get $finger geo pad $layer]]
            if {$rect ne {}} {
                note $type $rect
            }
        }
    }
    return $drawn
}

proc ::bitsiz::layout::row_left {fingers} {
    set finger [lindex $fingers 0]
    return [lindex [at $finger [dict get $finger geo diff]] 0]
}

proc ::bitsiz::layout::row_right {fingers} {
    set finger [lindex $fingers end]
    return [lindex [at $finger [dict get $finger geo diff]] 2]
}

proc ::bitsiz::layout::row_top {fingers} {
    return [tcl::mathfunc::max {*}[lmap finger $fingers {
        lindex [at $finger [dict get $finger geo diff]] 3
    }]]
}

proc ::bitsiz::layout::row_middle {fingers} {
    set finger [lindex $fingers 0]
    lassign [at $finger [dict get $finger geo diff]] - y0 - y1
    return [expr {($y0 + $y1) / 2}]
}

proc ::bitsiz::layout::columns {fingers net} {
    set xs {}
    foreach finger $fingers {
        if {![dict get $finger geo wired]} {
            continue
        }
        set reach [dict get $finger geo reach]
        if {[dict get $finger left] eq $net} {
            lappend xs [expr {[dict get $finger x] - $reach}]
        }
        if {[dict get $finger right] eq $net} {
            lappend xs [expr {[dict get $finger x] + $reach}]
        }
    }
    return [lsort -integer -unique $xs]
}

# met1 strip of column x, over every finger that shares it
proc ::bitsiz::layout::strip_at {fingers x} {
    set span {}
    foreach finger $fingers {
        if {![dict get $finger geo wired] ||
                abs([dict get $finger x] - $x) != [dict get $finger geo reach]} {
            continue
        }
        lassign [dict get $finger geo strip] x0 y0 x1 y1
        set left [expr {$x - ($x1 - $x0) / 2}]
        set y [dict get $finger y]
        set span [union $span [list $left [expr {$y + $y0}] [expr {$left + $x1 - $x0}] [expr {$y + $y1}]]]
    }
    return $span
}

proc ::bitsiz::layout::extend_strip {fingers x y} {
    lassign [strip_at $fingers $x] x0 y0 x1 y1
    if {$y < $y0} {
        paint_rect m1 $x0 $y $x1 [expr {$y0 + 1}]
    } elseif {$y > $y1} {
        paint_rect m1 $x0 [expr {$y1 - 1}] $x1 $y
    }
}

# join the gate pads of each net on each side with a met1 bar, tall enough
# for a via and long enough to meet the columns in joins.  bridge poly and
# li where neighbouring pads of one net sit closer than their spacing.
proc ::bitsiz::layout::gate_bars {fingers {joins {}}} {
    variable rule
    set groups [dict create]
    foreach finger $fingers {
        if {[dict get $finger geo wired]} {
            dict lappend groups [list [dict get $finger geo pads] [dict get $finger g]] \
                [at $finger [dict get $finger geo pad metal]]
        }
    }
    set bars [dict create]
    dict for {key rects} $groups {
        lassign $key side net
        lassign [union {*}$rects] x0 y0 x1 y1
        if {[dict exists $joins $net]} {
            foreach x [dict get $joins $net] {
                lassign [strip_at $fingers $x] a0 - a1 -
                set x0 [expr {min($x0, $a0)}]
                set x1 [expr {max($x1, $a1)}]
            }
        }
        dict for {other others} $groups {
            if {$other eq $key || [lindex $other 0] ne $side} {
                continue
            }
            foreach rect $others {
                if {[lindex $rect 2] > $x0 && [lindex $rect 0] < $x1} {
                    error "gate pads of [lindex $other 1] sit inside the $net bar"
                }
            }
        }

        # pads of wider devices stand further out: run the bar at the
        # outermost and stub the others out to it.
        if {$side eq "top"} {
            set y0 [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 1}]]
            set y1 [expr {max($y1, $y0 + $rule(stack_m1))}]
        } else {
            set y1 [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 3}]]
            set y0 [expr {min($y0, $y1 - $rule(stack_m1))}]
        }
        dict set bars $net [paint_rect m1 $x0 $y0 $x1 $y1]
        foreach rect $rects {
            lassign $rect a0 b0 a1 b1
            if {$side eq "top" && $b1 < $y0} {
                paint_rect m1 $a0 $b0 $a1 $y0
            } elseif {$side eq "bottom" && $b0 > $y1} {
                paint_rect m1 $a0 $y1 $a1 $b1
            }
        }
    }

    foreach a [lrange $fingers 0 end-1] b [lrange $fingers 1 end] {
        if {![dict get $a geo wired] || ![dict get $b geo wired] ||
                [dict get $a geo pads] ne [dict get $b geo pads] ||
                [dict get $a g] ne [dict get $b g]} {
            continue
        }
        foreach {layer space} [list poly $rule(poly_space) li $rule(li_space)] {
            set left [at $a [dict get $a geo pad $layer]]
            set right [at $b [dict get $b geo pad $layer]]
            set gap [expr {[lindex $right 0] - [lindex $left 2]}]
            if {$gap > 0 && $gap < $space} {
                lassign [pad_span $a $layer] y0 y1
                paint_rect $layer [lindex $left 2] $y0 [lindex $right 0] $y1
            }
        }
    }
    return $bars
}

# vertical span of a pad on one layer.  the measured poly runs on into the
# gate, so its inner edge mirrors the outer one about the contact.
proc ::bitsiz::layout::pad_span {finger layer} {
    lassign [at $finger [dict get $finger geo pad contact]] - c0 - c1
    lassign [at $finger [dict get $finger geo pad $layer]] - y0 - y1
    if {$layer ne "poly"} {
        return [list $y0 $y1]
    }
    if {[dict get $finger geo pads] eq "top"} {
        return [list [expr {$c0 - ($y1 - $c1)}] $y1]
    }
    return [list $y0 [expr {$c1 + ($c0 - $y0)}]]
}

proc ::bitsiz::layout::bar_center {bar} {
    lassign $bar x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
}

# tie a dummy's diffusion and gate together in li, and run the li on to a
# tap where one is given.
proc ::bitsiz::layout::tie_dummy {finger {direction {}} {target {}}} {
    lassign [at $finger [dict get $finger geo li]] x0 y0 x1 y1
    switch $direction {
        up {set y1 $target}
        left {set x0 $target}
        right {set x1 $target}
    }
    paint_rect li $x0 $y0 $x1 $y1
}

# lowest diffusion bottom whose pads and poly clear a p-tap with its top edge at y.
proc ::bitsiz::layout::above_tap {slots y} {
    variable rule
    set inset_li [expr {($rule(tap) - $rule(tap_li)) / 2}]
    set inset_m1 [expr {($rule(tap) - $rule(tap_metal)) / 2}]
    set bottom $y
    foreach slot $slots {
        set geo [dict get $slot geo]
        set base [lindex [dict get $geo diff] 1]
        set limits [list [lindex [dict get $geo bounds] 1] $rule(poly_tap) $base $rule(tap_space)]
        if {[dict get $geo pads] eq "bottom"} {
            lappend limits [lindex [dict get $geo pad contact] 1] $rule(contact_tap)
            lappend limits [lindex [dict get $geo pad li] 1] [expr {$rule(li_space) - $inset_li}]
            if {[dict get $geo wired]} {
                set bar [expr {[lindex [dict get $geo pad metal] 3] - $rule(stack_m1)}]
                lappend limits $bar [expr {$rule(m1_space) - $inset_m1}]
            }
        }
        foreach {low space} $limits {
            set bottom [expr {max($bottom, $y + $space + $base - $low)}]
        }
    }
    return $bottom
}

# edge of a p-tap ring that clears everything drawn so far, or only what
# was drawn above height floor.
proc ::bitsiz::layout::tap_edge {direction {floor {}}} {
    variable features
    variable rule
    set inset_li [expr {($rule(tap) - $rule(tap_li)) / 2}]
    set inset_m1 [expr {($rule(tap) - $rule(tap_metal)) / 2}]
    set space [dict create diff $rule(tap_space) poly $rule(poly_tap) pc $rule(contact_tap) \
        li [expr {$rule(li_space) - $inset_li}] m1 [expr {$rule(m1_space) - $inset_m1}]]
    set edges {}
    foreach feature $features {
        lassign $feature layer x0 y0 x1 y1
        if {![dict exists $space $layer] || ($floor ne {} && $y0 < $floor)} {
            continue
        }
        set gap [dict get $space $layer]
        switch $direction {
            up {lappend edges [expr {$y1 + $gap}]}
            right {lappend edges [expr {$x1 + $gap}]}
            left {lappend edges [expr {$x0 - $gap}]}
        }
    }
    if {$direction eq "left"} {
        return [tcl::mathfunc::min {*}$edges]
    }
    return [tcl::mathfunc::max 0 {*}$edges]
}

# full-height contacts and strips would run each output beside the tail or
# the gates for the whole finger.  flatten the wired fingers and keep, on
# each column of a net in spans, only that span of contact, in li alone.
proc ::bitsiz::layout::trim_contacts {fingers spans} {
    foreach finger $fingers {
        if {[dict get $finger geo wired]} {
            flatten -doinplace [dict get $finger use]
        }
    }
    set done {}
    foreach finger $fingers {
        if {![dict get $finger geo wired]} {
            continue
        }
        set kind [dict get $finger geo kind]
        lassign [dict get $finger geo contact] x0 c0 x1 c1
        lassign [dict get $finger geo column_li] - l0 - l1
        set half [expr {($x1 - $x0) / 2}]
        set over [expr {$l1 - $c1}]
        set y [dict get $finger y]
        foreach side {left right} sign {-1 1} {
            set x [expr {[dict get $finger x] + $sign * [dict get $finger geo reach]}]
            set net [dict get $finger $side]
            if {$x in $done || ![dict exists $spans $net]} {
                continue
            }
            lappend done $x
            if {[dict exists $finger geo strip]} {
                lassign [dict get $finger geo strip] s0 t0 s1 t1
                set width [expr {($s1 - $s0) / 2}]
                box values [expr {$x - $width}] [expr {$y + $t0}] [expr {$x + $width}] [expr {$y + $t1}]
                erase m1
                erase mcon
            }
            lassign [dict get $spans $net] k0 k1
            set a [expr {$x - $half}]
            set b [expr {$x + $half}]
            foreach {low high edge end} [list [expr {$y + $l0}] $k0 $k0 [expr {$k0 - $over}] \
                    $k1 [expr {$y + $l1}] $k1 [expr {$k1 + $over}]] {
                if {$high <= $low} {
                    continue
                }
                box values $a $low $b $high
                erase li
                erase ${kind}dc
                box values $a [expr {max($low, $y + $c0)}] $b [expr {min($high, $y + $c1)}]
                paint ${kind}diff
                box values $a [expr {min($edge, $end)}] $b [expr {max($edge, $end)}]
                paint li
            }
        }
    }
}

proc ::bitsiz::layout::label_ports {cell ports} {
    set uses {VDD power VSS ground}
    set index 0
    foreach {net direction} [bitsiz::cells::ports $cell] {
        lassign [dict get $ports $net] layer rect
        box values {*}$rect
        label $net c $layer
        port make [incr index]
        port class $direction
        port use [expr {[dict exists $uses $net] ? [dict get $uses $net] : "signal"}]
    }
}

proc ::bitsiz::layout::generate {cell} {
    variable cells

    # a failure must end magic, which otherwise waits on its console
    if {[catch {
        # a stage is drawn from the sizer's choice, a designed cell from its own sizes
        if {$cell in $::bitsiz::cells::designed} {
            set sizes [bitsiz::cells::designed_sizes sizes]
        } else {
            set sizes [bitsiz::cells::read_sizes build/views/zcd/sizes.tcl sizes]
        }
        set devices [dict create]
        foreach device [bitsiz::cells::devices $cell $sizes] {
            dict set devices [dict get $device name] $device
        }
        ::bitsiz::layout::${cell}::check $devices
        label_ports $cell [::bitsiz::layout::${cell}::draw $devices]

        file mkdir build/mag build/gds build/lef
        set written [list $cell]
        foreach geometry [dict values $cells] {
            lappend written [dict get $geometry name]
        }
        foreach name $written {
            cellname filepath $name build/mag
        }
        load $cell
        writeall force {*}$written
        gds write build/gds/$cell.gds
        lef write build/lef/$cell.lef

        # name the generator in the abstract's first line
        set channel [open build/lef/$cell.lef r]
        set abstract [read $channel]
        close $channel
        set channel [open build/lef/$cell.lef w]
        puts -nonewline $channel "# written by layout/$cell.tcl (magic lef write)\n$abstract"
        close $channel
    } problem]} {
        puts stderr "$cell: $problem"
        exit 1
    }
    quit -noprompt
}

package provide bitsiz::layout 0.1
