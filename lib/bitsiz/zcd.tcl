namespace eval ::bitsiz::zcd {
    variable settings {
        settle_iterations 40
        settle_volts 1e-6
    }
}

proc ::bitsiz::zcd::device_table {sizes cell role corner} {
    set size [::bitsiz::cells::device_size $cell $role $sizes]
    dict with size {}
    dict create table [::bitsiz::gmid::table $model $l_um $w_um [dict get $corner process] \
        [dict get $corner temp]] fingers $fingers w_um $w_um
}

# The node between a mirror at the bias line's VGS and the device above it,
# whose gate is at vcm and which carries share of the mirror's current:
# iterated to a fixed count, and an error where it has not settled.
proc ::bitsiz::zcd::source_node {what mirror upper vbias vcm drain share} {
    variable settings
    set node 0.2
    for {set i 0} {$i < [dict get $settings settle_iterations]} {incr i} {
        set current [expr {[dict get $mirror fingers] * [dict get [::bitsiz::gmid::lookup \
            [dict get $mirror table] -vgs $vbias -vds $node] id]}]
        set density [expr {$current * $share / [dict get $upper fingers] / [dict get $upper w_um]}]
        set next [expr {$vcm - [dict get [::bitsiz::gmid::lookup [dict get $upper table] \
            -density $density -vds [expr {$drain - $node}] -vsb $node] vgs]}]
        if {abs($next - $node) < [dict get $settings settle_volts]} {
            return $next
        }
        set node $next
    }
    error "$what did not settle in [dict get $settings settle_iterations] steps"
}

# The operating point that stage 1's circuit sets at one corner, from the
# tables alone. The bias diode carries the DAC's current, each mirror sits
# at the diode's VGS with its own VDS, and the pair and the CMFB devices
# are looked up by current density at their share of their tail. The CMFB
# is taken to hold both outputs at VCM and to split its tail evenly.
# Figures are in A, S, V, F and Hz; each device's lookup is per finger.
proc ::bitsiz::zcd::stage_point {sizes cell corner args} {
    set options [::bitsiz::options $args {-vcm 0.65 -load_f 5e-15 -tail_fingers ""}]
    dict with options {}
    foreach key {process temp vdd} {
        if {![dict exists $corner $key]} {
            error "corner '$corner' has no $key"
        }
    }
    set vdd [dict get $corner vdd]
    foreach role {pair tail load cmfb_load cmfb_sense cmfb_ref cmfb_tail} {
        set $role [device_table $sizes $cell $role $corner]
    }
    set diode [device_table $sizes zcd_bias diode $corner]
    if {${-tail_fingers} ne ""} {
        dict set tail fingers ${-tail_fingers}
    }
    if {![dict exists $sizes bias current_na]} {
        error "sizes have no bias current_na"
    }
    set reference [expr {[dict get $sizes bias current_na] * 1e-9}]
    set points [dict create]

    # bias line
    dict set points diode [::bitsiz::gmid::diode [dict get $diode table] \
        [expr {$reference / [dict get $diode fingers]}]]
    set vbias [dict get $points diode vgs]

    # tail and pair
    set vtail [source_node "stage tail node" $tail $pair $vbias ${-vcm} ${-vcm} 0.5]
    dict set points tail [::bitsiz::gmid::lookup [dict get $tail table] -vgs $vbias -vds $vtail]
    set itail [expr {[dict get $tail fingers] * [dict get $points tail id]}]
    set ipair [expr {$itail / 2.0}]
    dict set points pair [::bitsiz::gmid::lookup [dict get $pair table] \
        -density [expr {$ipair / [dict get $pair fingers] / [dict get $pair w_um]}] \
        -vds [expr {${-vcm} - $vtail}] -vsb $vtail]

    # loads at the pair's current, outputs at VCM
    dict set points load [::bitsiz::gmid::lookup [dict get $load table] \
        -density [expr {$ipair / [dict get $load fingers] / [dict get $load w_um]}] \
        -vds [expr {$vdd - ${-vcm}}]]

    # CMFB: the sense pair shares one side, the reference device the other
    set vctail [source_node "CMFB tail node" $cmfb_tail $cmfb_sense $vbias ${-vcm} $vdd 0.25]
    dict set points cmfb_tail [::bitsiz::gmid::lookup [dict get $cmfb_tail table] \
        -vgs $vbias -vds $vctail]
    set icmfb [expr {[dict get $cmfb_tail fingers] * [dict get $points cmfb_tail id]}]
    dict set points cmfb_sense [::bitsiz::gmid::lookup [dict get $cmfb_sense table] \
        -density [expr {$icmfb / 4.0 / [dict get $cmfb_sense fingers] / [dict get $cmfb_sense w_um]}] \
        -vds [expr {$vdd - $vctail}] -vsb $vctail]
    dict set points cmfb_load [::bitsiz::gmid::diode [dict get $cmfb_load table] \
        [expr {$icmfb / 2.0 / [dict get $cmfb_load fingers]}]]
    set vp [expr {$vdd - [dict get $points cmfb_load vgs]}]
    dict set points cmfb_ref [::bitsiz::gmid::lookup [dict get $cmfb_ref table] \
        -density [expr {$icmfb / 2.0 / [dict get $cmfb_ref fingers] / [dict get $cmfb_ref w_um]}] \
        -vds [expr {$vp - $vctail}] -vsb $vctail]

    # one output: the pair and a load, the sense device's gate and the load
    set gm [expr {[dict get $pair fingers] * [dict get $points pair gm]}]
    set gout [expr {[dict get $pair fingers] * [dict get $points pair gds]
        + [dict get $load fingers] * [dict get $points load gds]}]
    set cout [expr {[dict get $pair fingers] * [dict get $points pair cdd]
        + [dict get $load fingers] * [dict get $points load cdd]
        + [dict get $cmfb_sense fingers] * [dict get $points cmfb_sense cgg] + ${-load_f}}]
    set gain [expr {$gm / $gout}]
    dict create vbias $vbias vtail $vtail vctail $vctail vp $vp itail $itail icmfb $icmfb \
        gm $gm gout $gout cout $cout gain $gain gain_db [expr {20 * log10($gain)}] \
        bandwidth [expr {$gout / (2 * acos(-1) * $cout)}] devices $points
}

# what stage_op and stage_ac print, in the keys of stage_point
proc ::bitsiz::zcd::measured_point {figures} {
    foreach name {bias_v tail_v tail_id pair_gm pair_gds load_gds gain_db bw_mhz} {
        if {![dict exists $figures $name]} {
            error "figures have no $name"
        }
        if {![string is double -strict [dict get $figures $name]]} {
            error "$name '[dict get $figures $name]' is not a number"
        }
    }
    dict with figures {}
    dict create vbias $bias_v vtail $tail_v itail $tail_id gm $pair_gm \
        gout [expr {$pair_gds + $load_gds}] gain_db $gain_db bandwidth [expr {$bw_mhz * 1e6}]
}

# rows of figure, unit, predicted, measured, ratio; the gain's ratio is
# taken on the linear gain
proc ::bitsiz::zcd::compare_point {predicted measured} {
    set rows {}
    foreach {key label unit scale} {
        vbias "bias line" V 1
        itail "tail current" uA 1e6
        vtail "tail node" mV 1e3
        gm "pair gm" uS 1e6
        gout "output conductance" uS 1e6
        gain_db "DC gain" dB 1
        bandwidth "bandwidth" MHz 1e-6
    } {
        set p [dict get $predicted $key]
        set m [dict get $measured $key]
        set ratio [expr {$key eq "gain_db" ? pow(10, ($p - $m) / 20.0) : $p / $m}]
        lappend rows [list $label $unit [expr {$p * $scale}] [expr {$m * $scale}] $ratio]
    }
    return $rows
}

proc ::bitsiz::zcd::compare_table {rows {title ""}} {
    set lines {}
    if {$title ne ""} {
        lappend lines $title
    }
    lappend lines [format "%-20s %5s %10s %10s %7s" figure unit predicted measured ratio]
    foreach row $rows {
        lassign $row label unit predicted measured ratio
        lappend lines [format "%-20s %5s %10.4g %10.4g %7.3f" $label $unit $predicted $measured $ratio]
    }
    return [join $lines \n]
}
