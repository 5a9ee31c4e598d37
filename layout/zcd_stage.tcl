lappend auto_path lib
set top zcd_stage1

units internal
snap internal

proc grid {microns} {
    return [expr {round($microns / [cif scale out])}]
}

# Rules and drawing sizes.  Poly contacts keep 0.235 um from p-taps
# (licon.9), not the 0.19 um of other diffusion.  Tap met1 is as wide as a
# via stack so that the VDD stack on the rail leaves no notch.
foreach {name microns} {
    tap 0.41  tap_contact 0.17  tap_li 0.33  tap_metal 0.32
    diff_space 0.28  tap_space 0.28  poly_tap 0.075  contact_tap 0.235
    poly_space 0.21  li_space 0.17  m1_space 0.14  m2_space 0.14  m3_space 0.3
    via1 0.26  via1_m1 0.32  track 0.28  track_pitch 0.42
    via2 0.28  stack_m1 0.32  stack_m2 0.37  stack_m3 0.33  spine 0.3
    well_pdiff 0.18  well_tap 0.18  well_ptap 0.13
    block_gap 0.5  measure_margin 0.1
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

# A met2 track at height y, long enough for vias at every x given.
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

# Spines run most of the cell height, so each one takes a column of its own.
set spines {}

proc claim_spine {low high} {
    global spines rule
    set pitch [expr {$rule(stack_m3) + $rule(m3_space)}]
    for {set x $low} {$x <= $high} {incr x} {
        set free 1
        foreach used $spines {
            if {abs($x - $used) < $pitch} {
                set free 0
                break
            }
        }
        if {$free} {
            lappend spines $x
            return $x
        }
    }
    error "no room for a met3 spine between $low and $high"
}

# Tap strip for a ring side or rail: diffusion, contacts, li and met1.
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

# Geometry of a one-finger device, from the cell the generator drew, in
# coordinates about the cell's centre.
proc measure {name model pads wired} {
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

    set geometry [dict create name $name pads $pads wired $wired bounds $bounds \
        diff $diff reach $reach pad $pad stem [lindex [extent poly {*}$bare] 2] \
        li [union [extent li {*}$bounds] [extent $contact {*}$bounds] [extent pc {*}$bounds]]]
    if {$wired} {
        dict set geometry strip [extent m1 1 [expr {$dy0 - $margin}] $right [expr {$dy1 + $margin}]]
    }
    return $geometry
}

set cells [dict create]

# Wired fingers carry met1 on every contact; dummies stay in li.
proc device_cell {model w l pads wired} {
    global cells
    set key [list $model $w $l $pads $wired]
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }
    set vias [expr {$wired ? 100 : 0}]
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $w l $l nf 1 m 1 guard 0 \
        topc [expr {$pads eq "top"}] botc [expr {$pads eq "bottom"}] \
        viasrc $vias viadrn $vias viagate $vias]
    set geometry [measure $name $model $pads $wired]
    dict set geometry footprint [list $model $w $l]
    dict set cells $key $geometry
    return $geometry
}

proc slot {device pads} {
    set cell [device_cell [dict get $device model] [dict get $device w_um] \
        [dict get $device l_um] $pads 1]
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

# A B B A A B B A: each unit of two fingers is mirrored from the one before.
proc common_centroid {first first_pads second second_pads} {
    set slots {}
    for {set i 0} {$i < [dict get $first fingers]} {incr i} {
        set unit [list [slot $first $first_pads] [slot $second $second_pads]]
        if {$i % 2} {
            set unit [lreverse $unit]
        }
        lappend slots {*}$unit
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

# Place fingers left to right from diffusion edge x with diffusion bottoms
# at y.  Neighbours share a diffusion column wherever the nets allow.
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

proc draw_row {fingers} {
    foreach finger $fingers {
        box values 0 0 0 0
        getcell [dict get $finger geo name] child 0 0 parent [dict get $finger x] [dict get $finger y]
        note diff [at $finger [dict get $finger geo diff]]
        note poly [at $finger [dict get $finger geo bounds]]
        foreach {layer type} {contact pc li li metal m1} {
            set rect [at $finger [dict get $finger geo pad $layer]]
            if {$rect ne {}} {
                note $type $rect
            }
        }
    }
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

proc strip_span {fingers} {
    foreach finger $fingers {
        if {[dict get $finger geo wired]} {
            return [at $finger [dict get $finger geo strip]]
        }
    }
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

# Join the gate pads of each net on each side with a met1 bar, tall enough
# for a via and long enough to meet the columns in joins.  Bridge poly and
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

        # Pads of wider devices stand further out: run the bar at the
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

# Vertical span of a pad on one layer.  The measured poly runs on into the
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

# Tie a dummy's diffusion and gate together in li and run the li on to a tap.
proc tie_dummy {finger direction target} {
    lassign [at $finger [dict get $finger geo li]] x0 y0 x1 y1
    switch $direction {
        up {set y1 $target}
        left {set x0 $target}
        right {set x1 $target}
    }
    paint_rect li $x0 $y0 $x1 $y1
}

# Lowest diffusion bottom whose pads and poly clear a p-tap with its top edge at y.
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

# Edge of a p-tap ring that clears everything drawn so far.
proc tap_edge {direction} {
    global features rule
    set inset_li [expr {($rule(tap) - $rule(tap_li)) / 2}]
    set inset_m1 [expr {($rule(tap) - $rule(tap_metal)) / 2}]
    set space [dict create diff $rule(tap_space) poly $rule(poly_tap) pc $rule(contact_tap) \
        li [expr {$rule(li_space) - $inset_li}] m1 [expr {$rule(m1_space) - $inset_m1}]]
    set edge 0
    foreach feature $features {
        lassign $feature layer x0 y0 x1 y1
        if {![dict exists $space $layer]} {
            continue
        }
        set gap [dict get $space $layer]
        switch $direction {
            up {set edge [expr {max($edge, $y1 + $gap)}]}
            right {set edge [expr {max($edge, $x1 + $gap)}]}
        }
    }
    return $edge
}

# Stage 1: the pair in its own p-tap ring on the left, tail and cmfb rows
# beside it in the same ring, the pmos loads across the top.  Returns the
# met1 or met2 rectangle of each port.
proc draw_stage {cell devices} {
    global rule

    # device rows
    set pair_a [dict get $devices M1]
    set pair_b [dict get $devices M2]
    set pair_slots [list [dummy $pair_a VSS top] \
        {*}[common_centroid $pair_a top $pair_b bottom] [dummy $pair_a VSS top]]

    set load_a [dict get $devices M4]
    set load_slots [list [dummy $load_a VDD top] {*}[repeat [dict get $devices M6] bottom] \
        {*}[common_centroid $load_a bottom [dict get $devices M5] bottom] \
        [dummy $load_a VDD top]]

    set tail_slots [concat [repeat [dict get $devices M3] top] [repeat [dict get $devices M10] top]]
    set cmfb_slots [concat [repeat [dict get $devices M7] top] \
        [repeat [dict get $devices M9] top] [repeat [dict get $devices M8] top]]

    # measuring opened each device cell in turn; draw in the top cell from here
    cellname create $cell
    load $cell

    # input pair, its buses over the strips
    set pair [place_row $pair_slots [expr {$rule(tap) + $rule(tap_space)}] \
        [above_tap $pair_slots $rule(tap)]]
    draw_row $pair
    set pair_bars [gate_bars $pair]

    lassign [strip_span $pair] - strip_bottom - strip_top
    set buses [dict create]
    set level [expr {$strip_bottom + $rule(via1_m1) / 2}]
    foreach net {TAIL OUTP OUTN} {
        dict set buses $net $level
        foreach x [columns $pair $net] {
            strip_via $x $level
        }
        incr level $rule(track_pitch)
    }
    if {[dict get $buses OUTN] + $rule(via1_m1) / 2 > $strip_top} {
        error "pair w_um [dict get $pair_a w_um] is too short for its three buses"
    }

    set bar_left [tap_edge right]
    set bar_right [expr {$bar_left + $rule(tap)}]

    # tail row over its TAIL and CTAIL tracks, TAIL level with the pair's bus
    set tracks [dict create TAIL [dict get $buses TAIL]]
    dict set tracks CTAIL [expr {[dict get $tracks TAIL] + $rule(track_pitch)}]
    set tail [place_row $tail_slots [expr {$bar_right + $rule(tap_space)}] \
        [expr {[dict get $tracks CTAIL] + $rule(via1_m1) / 2}]]
    draw_row $tail
    set tail_bars [gate_bars $tail]

    # cmfb row over the CTAIL, VP and VDD tracks
    dict set tracks VP [expr {[dict get $tracks CTAIL] + $rule(track_pitch)}]
    dict set tracks VDD [expr {[dict get $tracks VP] + $rule(track_pitch)}]
    set cmfb [place_row $cmfb_slots [expr {[row_right $tail] + $rule(block_gap)}] \
        [expr {[dict get $tracks VDD] + $rule(via1_m1) / 2}]]
    draw_row $cmfb
    set cmfb_bars [gate_bars $cmfb]

    # p-tap ring, with the bar closing the pair's own ring
    set ring_right [expr {[tap_edge right] + $rule(tap)}]
    set ring_top [expr {[tap_edge up] + $rule(tap)}]
    set vss_rail [tap_strip p 0 0 $ring_right $rule(tap)]
    tap_strip p 0 [expr {$ring_top - $rule(tap)}] $ring_right $ring_top
    tap_strip p 0 0 $rule(tap) $ring_top
    tap_strip p [expr {$ring_right - $rule(tap)}] 0 $ring_right $ring_top
    tap_strip p $bar_left 0 $bar_right $ring_top
    tie_dummy [lindex $pair 0] left [expr {$rule(tap) / 2}]
    tie_dummy [lindex $pair end] right [expr {($bar_left + $bar_right) / 2}]

    # tail and cmfb strips down to their tracks and the ring
    foreach x [columns $tail VSS] {
        extend_strip $tail $x [expr {$rule(tap) / 2}]
    }
    foreach row [list $tail $cmfb] {
        dict for {net level} $tracks {
            foreach x [columns $row $net] {
                extend_strip $row $x $level
                strip_via $x $level
            }
        }
    }

    # pmos loads in one nwell, VP bar below, output tracks and VDD tap above
    set load_bottom [expr {max([above_tap $load_slots $ring_top], \
        $ring_top + $rule(well_ptap) + $rule(well_pdiff))}]
    set load [place_row $load_slots $rule(well_pdiff) $load_bottom]
    draw_row $load
    set load_bars [gate_bars $load [dict create VP [columns $load VP]]]

    set outputs [dict create OUTP [expr {[row_top $load] + $rule(via1_m1) / 2 + $rule(m1_space) / 2}]]
    dict set outputs OUTN [expr {[dict get $outputs OUTP] + $rule(track_pitch)}]
    set vdd_level [expr {[dict get $outputs OUTN] + $rule(track) / 2 + $rule(m2_space) \
        + $rule(stack_m2) / 2}]
    set rail_bottom [expr {$vdd_level - $rule(tap) / 2}]
    set rail_top [expr {$rail_bottom + $rule(tap)}]
    set well_right [expr {max([row_right $load] + $rule(well_pdiff), $ring_right)}]
    set vdd_rail [tap_strip n $rule(well_tap) $rail_bottom [expr {$well_right - $rule(well_tap)}] $rail_top]
    paint_rect nwell 0 [expr {$load_bottom - $rule(well_pdiff)}] $well_right \
        [expr {$rail_top + $rule(well_tap)}]

    foreach x [columns $load VDD] {
        extend_strip $load $x $vdd_level
    }
    dict for {net level} $outputs {
        foreach x [columns $load $net] {
            extend_strip $load $x $level
            strip_via $x $level
        }
    }
    lassign [dict get $load_bars VP] vp_left vp_bottom vp_right vp_top
    foreach x [columns $load VP] {
        extend_strip $load $x $vp_top
    }
    tie_dummy [lindex $load 0] up $vdd_level
    tie_dummy [lindex $load end] up $vdd_level

    # met3 spines: cmfb gates and rows up to the loads, pair buses up to the outputs
    set reaches [dict create]
    foreach net {OUTP OUTN} {
        lassign [bar_center [dict get $cmfb_bars $net]] x y
        claim_spine $x $x
        stack $x $y
        spine $x $y [dict get $outputs $net]
        track_via2 $x [dict get $outputs $net]
        dict lappend reaches $net $x
    }

    set cmfb_left [row_left $cmfb]
    set cmfb_right [expr {$ring_right - $rule(tap)}]
    set x [claim_spine $cmfb_left $cmfb_right]
    set half [expr {$rule(stack_m1) / 2}]
    if {$x - $half < $vp_left || $x + $half > $vp_right} {
        paint_rect m1 [expr {min($vp_left, $x - $half)}] $vp_bottom \
            [expr {max($vp_right, $x + $half)}] $vp_top
    }
    set y [expr {($vp_bottom + $vp_top) / 2}]
    stack $x $y
    spine $x $y [dict get $tracks VP]
    track_via2 $x [dict get $tracks VP]
    dict lappend reaches VP $x

    set x [claim_spine $cmfb_left $cmfb_right]
    stack $x $vdd_level
    spine $x $vdd_level [dict get $tracks VDD]
    track_via2 $x [dict get $tracks VDD]
    dict lappend reaches VDD $x

    set pair_columns [concat [columns $pair OUTN] [columns $pair OUTP] [columns $pair TAIL]]
    set pair_left [tcl::mathfunc::min {*}$pair_columns]
    set pair_right [tcl::mathfunc::max {*}$pair_columns]
    set ports [dict create]
    foreach net {OUTP OUTN} {
        set x [claim_spine $pair_left $pair_right]
        spine $x [dict get $buses $net] [dict get $outputs $net]
        track_via2 $x [dict get $buses $net]
        track_via2 $x [dict get $outputs $net]
        track [dict get $buses $net] [concat [columns $pair $net] $x]
        dict set ports $net [list m2 [track [dict get $outputs $net] \
            [concat [columns $load $net] [dict get $reaches $net] $x]]]
    }

    # cmfb and tail tracks
    track [dict get $tracks TAIL] [concat [columns $pair TAIL] [columns $tail TAIL]]
    track [dict get $tracks CTAIL] [concat [columns $tail CTAIL] [columns $cmfb CTAIL]]
    foreach net {VP VDD} {
        track [dict get $tracks $net] [concat [columns $cmfb $net] [dict get $reaches $net]]
    }

    dict set ports VDD [list m1 $vdd_rail]
    dict set ports VSS [list m1 $vss_rail]
    dict set ports INP [list m1 [dict get $pair_bars INP]]
    dict set ports INN [list m1 [dict get $pair_bars INN]]
    dict set ports VCM [list m1 [dict get $cmfb_bars VCM]]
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
} problem]} {
    puts stderr "zcd_stage: $problem"
    exit 1
}
quit -noprompt
