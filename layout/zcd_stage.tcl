lappend auto_path lib
set top zcd_stage1

units internal
snap internal

proc grid {microns} {
    return [expr {round($microns / [cif scale out])}]
}

# rules and drawing sizes.  poly contacts keep 0.235 um from p-taps
# (licon.9), not the 0.19 um of other diffusion.  tap met1 is as wide as a
# via pad so that the VDD vias on the rail leave no notch.
foreach {name microns} {
    tap 0.41  tap_contact 0.17  tap_li 0.33  tap_metal 0.32
    diff_space 0.28  tap_space 0.28  poly_tap 0.075  contact_tap 0.235
    poly_space 0.21  li_space 0.17  m1_space 0.14  m3_space 0.3
    mcon 0.17  via1 0.26  via1_m1 0.32  track 0.28  track_pitch 0.42
    via2 0.28  stack_m1 0.32  stack_m2 0.37  stack_m3 0.33  spine 0.3
    well_pdiff 0.18  well_ndiff 0.34  well_tap 0.18  measure_margin 0.1
    output_contact 0.17  tail_contact 1.0  bus_spread 1.5
} {
    set rule($name) [grid $microns]
}

# drawing primitives

set features {}

proc paint_rect {layer x0 y0 x1 y1} {
    global features
    box values $x0 $y0 $x1 $y1
    paint $layer
    lappend features [list $layer $x0 $y0 $x1 $y1]
    return [list $x0 $y0 $x1 $y1]
}

proc note {layer rect} {
    global features
    lappend features [list $layer {*}$rect]
}

proc centered {layer x y width {height {}}} {
    if {$height eq {}} {
        set height $width
    }
    set x0 [expr {$x - $width / 2}]
    set y0 [expr {$y - $height / 2}]
    return [paint_rect $layer $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $height}]]
}

proc union {args} {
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
proc track {y xs} {
    global rule
    set half [expr {$rule(stack_m2) / 2}]
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - $half}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + $half}]
    set y0 [expr {$y - $rule(track) / 2}]
    return [paint_rect m2 $x0 $y0 $x1 [expr {$y0 + $rule(track)}]]
}

proc strip_via {x y} {
    global rule
    centered m1 $x $y $rule(via1) $rule(via1_m1)
    centered via1 $x $y $rule(via1)
}

proc track_via2 {x y} {
    global rule
    centered m2 $x $y $rule(stack_m2) $rule(track)
    centered via2 $x $y $rule(via2)
    centered m3 $x $y $rule(stack_m3)
}

proc stack {x y} {
    global rule
    centered m1 $x $y $rule(stack_m1)
    centered via1 $x $y $rule(via1)
    centered m2 $x $y $rule(stack_m2)
    centered via2 $x $y $rule(via2)
    centered m3 $x $y $rule(stack_m3)
}

proc spine {x y0 y1} {
    global rule
    set low [expr {min($y0, $y1) - $rule(stack_m3) / 2}]
    set high [expr {max($y0, $y1) + $rule(stack_m3) / 2}]
    centered m3 $x [expr {($low + $high) / 2}] $rule(spine) [expr {$high - $low}]
}

# a met3 run at height y between x0 and x1.
proc run {y x0 x1} {
    global rule
    set low [expr {min($x0, $x1) - $rule(stack_m3) / 2}]
    set high [expr {max($x0, $x1) + $rule(stack_m3) / 2}]
    centered m3 [expr {($low + $high) / 2}] $y [expr {$high - $low}] $rule(spine)
}

# a vertical met2 run between heights y0 and y1.
proc riser {x y0 y1} {
    global rule
    set half [expr {$rule(track) / 2}]
    paint_rect m2 [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

# li contact up to a met2 track: mcon, met1 pad and via1 in one stack.
proc contact_via {x y} {
    global rule
    centered mcon $x $y $rule(mcon)
    strip_via $x $y
}

# tap strip for a ring side or rail: diffusion, contacts, li and met1.
proc tap_strip {kind x0 y0 x1 y1} {
    global rule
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

proc extent {types x0 y0 x1 y1} {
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
proc measure {name model pads wired strips} {
    global rule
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

set cells [dict create]

# wired fingers carry met1 on the gate pad and, with strips, on every
# contact; dummies stay in li.
proc device_cell {model w l pads wired {strips 1}} {
    global cells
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

proc slot {device pads {strips 1}} {
    set cell [device_cell [dict get $device model] [dict get $device w_um] \
        [dict get $device l_um] $pads 1 $strips]
    return [dict create name [dict get $device name] g [dict get $device g] \
        d [dict get $device d] s [dict get $device s] geo $cell]
}

proc dummy {device net pads} {
    set cell [device_cell [dict get $device model] [dict get $device w_um] \
        [dict get $device l_um] $pads 0]
    return [dict create name dummy g $net d $net s $net geo $cell]
}

proc repeat {device pads} {
    set slots {}
    for {set i 0} {$i < [dict get $device fingers]} {incr i} {
        lappend slots [slot $device $pads]
    }
    return $slots
}

# a B B A A B B A: each unit of two fingers is mirrored from the one before.
proc common_centroid {first first_pads second second_pads {strips 1}} {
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
proc halves {first second pads} {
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

proc pad_gap {a b layer} {
    set left [dict get $a geo pad $layer]
    set right [dict get $b geo pad $layer]
    if {$left eq {} || $right eq {}} {
        return {}
    }
    set pitch [expr {[dict get $a geo reach] + [dict get $b geo reach]}]
    return [expr {$pitch + [lindex $right 0] - [lindex $left 2]}]
}

proc can_share {previous slot} {
    global rule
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
proc place_row {slots x y} {
    global rule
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

proc at {finger rect} {
    if {$rect eq {}} {
        return {}
    }
    lassign $rect x0 y0 x1 y1
    set x [dict get $finger x]
    set y [dict get $finger y]
    return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}

# place fingers first to last of a row centred on x.
proc place_about {slots first last x y} {
    set fingers [place_row $slots 0 $y]
    set left [dict get [lindex $fingers $first] x]
    set left [expr {$left - [dict get [lindex $fingers $first] geo reach]}]
    set right [dict get [lindex $fingers $last] x]
    set right [expr {$right + [dict get [lindex $fingers $last] geo reach]}]
    return [place_row $slots [expr {$x - ($left + $right) / 2}] $y]
}

proc draw_row {fingers} {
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

proc row_left {fingers} {
    set finger [lindex $fingers 0]
    return [lindex [at $finger [dict get $finger geo diff]] 0]
}

proc row_right {fingers} {
    set finger [lindex $fingers end]
    return [lindex [at $finger [dict get $finger geo diff]] 2]
}

proc row_top {fingers} {
    return [tcl::mathfunc::max {*}[lmap finger $fingers {
        lindex [at $finger [dict get $finger geo diff]] 3
    }]]
}

proc row_middle {fingers} {
    set finger [lindex $fingers 0]
    lassign [at $finger [dict get $finger geo diff]] - y0 - y1
    return [expr {($y0 + $y1) / 2}]
}

proc columns {fingers net} {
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
proc strip_at {fingers x} {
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

proc extend_strip {fingers x y} {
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
proc gate_bars {fingers {joins {}}} {
    global rule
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
proc pad_span {finger layer} {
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

proc bar_center {bar} {
    lassign $bar x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
}

# tie a dummy's diffusion and gate together in li, and run the li on to a
# tap where one is given.
proc tie_dummy {finger {direction {}} {target {}}} {
    lassign [at $finger [dict get $finger geo li]] x0 y0 x1 y1
    switch $direction {
        up {set y1 $target}
        left {set x0 $target}
        right {set x1 $target}
    }
    paint_rect li $x0 $y0 $x1 $y1
}

# lowest diffusion bottom whose pads and poly clear a p-tap with its top edge at y.
proc above_tap {slots y} {
    global rule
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
proc tap_edge {direction {floor {}}} {
    global features rule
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
proc trim_contacts {fingers spans} {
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

# stage 1, bottom to top: the tail row with the cmfb tail and reference, the
# input pair in its p-tap ring, the two cmfb sense devices on the ring, and
# the pmos loads in two rows under the VDD rail, all centred on one axis.
# the tail leaves the pair at the bottom of its fingers and the outputs at the
# top, on met3 spines straight up over the sense gates to the loads.  returns
# the met1 or met2 rectangle of each port.
proc draw_stage {cell devices} {
    global rule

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
    foreach name {M7 M8} {
        if {[dict get $devices $name fingers] != 1} {
            error "the cmfb sense device $name must have one finger"
        }
    }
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

proc label_ports {cell ports} {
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

# a failure must end magic, which otherwise waits on its console
if {[catch {
    package require bitsiz
    set sizes [bitsiz::data::read_dict designs/zcd/sizes.tcl]
    set devices [dict create]
    foreach device [bitsiz::cells::devices $top $sizes] {
        dict set devices [dict get $device name] $device
    }
    label_ports $top [draw_stage $top $devices]

    file mkdir build/mag build/gds build/lef
    set written [list $top]
    foreach geometry [dict values $cells] {
        lappend written [dict get $geometry name]
    }
    foreach cell $written {
        cellname filepath $cell build/mag
    }
    load $top
    writeall force {*}$written
    gds write build/gds/$top.gds
    lef write build/lef/$top.lef

    # name the generator in the abstract's first line
    set channel [open build/lef/$top.lef r]
    set abstract [read $channel]
    close $channel
    set channel [open build/lef/$top.lef w]
    puts -nonewline $channel "# written by layout/zcd_stage.tcl (magic lef write)\n$abstract"
    close $channel
} problem]} {
    puts stderr "zcd_stage: $problem"
    exit 1
}
quit -noprompt
