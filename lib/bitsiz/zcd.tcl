namespace eval ::bitsiz::zcd {
    variable settings {
        settle_iterations 40
        settle_volts 1e-6
        headroom_vt 4
        headroom_v 0.03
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
# solved by secant steps to a fixed count, and an error where it has not
# settled. A secant step that leaves the table's VDS range falls back to a
# plain fixed-point step.
proc ::bitsiz::zcd::source_node {what mirror upper vbias vcm drain share} {
    variable settings
    set previous ""
    set node 0.2
    for {set i 0} {$i < [dict get $settings settle_iterations]} {incr i} {
        set current [expr {[dict get $mirror fingers] * [dict get [::bitsiz::gmid::lookup \
            [dict get $mirror table] -vgs $vbias -vds $node] id]}]
        set density [expr {$current * $share / [dict get $upper fingers] / [dict get $upper w_um]}]
        set next [expr {$vcm - [dict get [::bitsiz::gmid::lookup [dict get $upper table] \
            -density $density -vds [expr {$drain - $node}] -vsb $node] vgs]}]
        set residual [expr {$next - $node}]
        if {abs($residual) < [dict get $settings settle_volts]} {
            return $next
        }
        set step $next
        if {$previous ne ""} {
            lassign $previous before before_residual
            if {$residual != $before_residual} {
                set secant [expr {$node - $residual * ($node - $before) / ($residual - $before_residual)}]
                if {$secant > 0.05 && $secant < $drain - 0.05} {
                    set step $secant
                }
            }
        }
        set previous [list $node $residual]
        set node $step
    }
    error "$what did not settle in [dict get $settings settle_iterations] steps"
}

# The operating point that a stage's circuit sets at one corner, from the
# tables alone. The bias diode carries the reference current, each mirror
# sits at the diode's VGS with its own VDS, and the pair and the CMFB
# devices are looked up by current density at their share of their tail.
# The CMFB is taken to hold both outputs at VCM and to split its tail
# evenly. Figures are in A, S, V, F and Hz; each device's lookup is per
# finger.
proc ::bitsiz::zcd::stage_point {sizes cell corner args} {
    variable settings
    set options [::bitsiz::options $args {-vcm 0.65 -load_f 5e-15 -tail_fingers "" -reference ""}]
    dict with options {}
    foreach key {process temp vdd} {
        if {![dict exists $corner $key]} {
            error "corner '$corner' has no $key"
        }
    }
    if {![string is double -strict ${-reference}] || ${-reference} <= 0} {
        error "stage_point needs -reference, the bias line's current in A, not '${-reference}'"
    }
    set vdd [dict get $corner vdd]
    foreach role {pair tail load cmfb_load cmfb_sense cmfb_tail} {
        set $role [device_table $sizes $cell $role $corner]
    }
    set diode [device_table $sizes zcd_bias diode $corner]
    if {${-tail_fingers} ne ""} {
        dict set tail fingers ${-tail_fingers}
    }
    set points [dict create]

    # bias line
    dict set points diode [::bitsiz::gmid::diode [dict get $diode table] \
        [expr {${-reference} / [dict get $diode fingers]}]]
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

    # one output: the pair and a load, the sense device's gate and the load
    set gm [expr {[dict get $pair fingers] * [dict get $points pair gm]}]
    set gout [expr {[dict get $pair fingers] * [dict get $points pair gds]
        + [dict get $load fingers] * [dict get $points load gds]}]
    set drains [expr {[dict get $pair fingers] * [dict get $points pair cdd]
        + [dict get $load fingers] * [dict get $points load cdd]
        + [dict get $cmfb_sense fingers] * [dict get $points cmfb_sense cgg]}]
    set cout [expr {$drains + ${-load_f}}]
    set gain [expr {$gm / $gout}]

    # Past its input range the pair's far side drops to the tail node while
    # the CMFB holds the near side about VCM, so the clamp is read as
    # VCM less the tail node, plus the input range.
    set vlin [expr {$itail / $gm}]
    set vsw [expr {${-vcm} - $vtail + $vlin}]

    # Headroom left on the tail and on a load beyond saturation. The CMFB
    # tail carries no signal current, and its current sets only the CMFB
    # loop's gain, so it is held in saturation, four thermal voltages,
    # without the 30 mV that the stage's tail and loads keep (R20).
    set saturation [expr {[dict get $settings headroom_vt] * [::bitsiz::gmid::thermal_voltage \
        [dict get $corner temp]]}]
    set need [expr {$saturation + [dict get $settings headroom_v]}]
    dict create vbias $vbias vtail $vtail vctail $vctail vp $vp itail $itail icmfb $icmfb \
        gm $gm gout $gout drains $drains cout $cout gain $gain gain_db [expr {20 * log10($gain)}] \
        bandwidth [expr {$gout / (2 * acos(-1) * $cout)}] vlin $vlin vsw $vsw \
        headroom_need $need tail_headroom [expr {$vtail - $need}] \
        cmfb_headroom [expr {$vctail - $saturation}] \
        load_headroom [expr {$vdd - ${-vcm} - $need}] devices $points
}

# a stage's CMFB compensation in F
proc ::bitsiz::zcd::comp_f {sizes cell} {
    ::bitsiz::cells::mim_f [::bitsiz::cells::device_size $cell cmfb_comp $sizes]
}

# The common-mode loop of a stage's CMFB at balance, broken at the sense
# devices' transconductance: the output node (both outputs together), VP
# and the CMFB tail node, each with the conductances and capacitances of
# its devices from the stage's operating point, the loads' Cgd from the
# outputs to VP, the sense devices' Cgs from the outputs to the CMFB tail
# node, and the compensation capacitor from VP to that node. c_load is the
# common-mode load on each output and comp_f the compensation. The pair
# reaches the outputs only through its tail, so it adds next to no
# conductance there. Returns the elements, in S and F.
proc ::bitsiz::zcd::cm_network {sizes cell point c_load comp_f} {
    foreach role {pair tail load cmfb_load cmfb_sense cmfb_ref cmfb_tail} {
        dict set fingers $role [dict get [::bitsiz::cells::device_size $cell $role $sizes] fingers]
    }
    # the reference side runs at the sense devices' current density
    set devices [dict get $point devices]
    dict set devices cmfb_ref [dict get $devices cmfb_sense]
    foreach role [dict keys $fingers] {
        foreach name {gm gds gmb cgg cgs cgd cdd} {
            set value [dict get $devices $role $name]
            if {![string is double -strict $value]} {
                error "$cell $role: $name '$value' is not a number"
            }
            set ${role}_$name [expr {[dict get $fingers $role] * $value}]
        }
    }
    foreach value [list $c_load $comp_f] what {"load" "compensation"} {
        if {![string is double -strict $value] || $value < 0} {
            error "$cell: the $what capacitance '$value' is not a number of farads"
        }
    }

    # the pair on its tail: the tail's conductance, divided by the pair's source gain
    set pair_cm [expr {$tail_gds * 2 * $pair_gds / (2 * ($pair_gm + $pair_gmb + $pair_gds) + $tail_gds)}]
    dict create \
        g_o [expr {2 * $load_gds + $pair_cm}] \
        c_o [expr {2 * ($pair_cdd + $load_cdd - $load_cgd + $c_load + $cmfb_sense_cgg - $cmfb_sense_cgs)}] \
        c_op [expr {2 * $load_cgd}] \
        c_ot [expr {2 * $cmfb_sense_cgs}] \
        gm_load [expr {2 * $load_gm}] \
        g_p [expr {$cmfb_load_gm + $cmfb_load_gds + $cmfb_ref_gds}] \
        c_p [expr {2 * ($load_cgg - $load_cgd) + $cmfb_load_cgg + $cmfb_load_cdd - 2 * $cmfb_load_cgd
            + $cmfb_ref_cdd}] \
        g_ref [expr {$cmfb_ref_gm + $cmfb_ref_gmb + $cmfb_ref_gds}] \
        gds_ref $cmfb_ref_gds \
        g_t [expr {$cmfb_tail_gds + 2 * ($cmfb_sense_gm + $cmfb_sense_gmb + $cmfb_sense_gds)}] \
        c_t [expr {$cmfb_tail_cdd + $cmfb_ref_cgs + $cmfb_ref_cdd - $cmfb_ref_cgd
            + 2 * ($cmfb_sense_cdd - $cmfb_sense_cgd)}] \
        c_comp $comp_f \
        drive [expr {2 * $cmfb_sense_gm}]
}

# The loop gain at f as a pair of real and imaginary parts: the output
# node's voltage for a unit drive of the sense gates, less its sign.
proc ::bitsiz::zcd::cm_gain {network f} {
    dict with network {}
    set w [expr {2 * acos(-1) * $f}]
    set a [list \
        [list [list $g_o [expr {$w * ($c_o + $c_op + $c_ot)}]] \
            [list $gm_load [expr {-$w * $c_op}]] \
            [list 0.0 [expr {-$w * $c_ot}]]] \
        [list [list 0.0 [expr {-$w * $c_op}]] \
            [list $g_p [expr {$w * ($c_p + $c_op + $c_comp)}]] \
            [list [expr {-$g_ref}] [expr {-$w * $c_comp}]]] \
        [list [list 0.0 [expr {-$w * $c_ot}]] \
            [list [expr {-$gds_ref}] [expr {-$w * $c_comp}]] \
            [list [expr {$g_t + $g_ref}] [expr {$w * ($c_t + $c_ot + $c_comp)}]]]]
    set b [list {0.0 0.0} {0.0 0.0} [list $drive 0.0]]
    lassign [lindex [solve3 $a $b 1] 0] re im
    list [expr {-$re}] [expr {-$im}]
}

# The loop's gain at 1 kHz, the sweep's start, where a stage's loop is
# still flat (dc_gain), the frequency where the gain falls through 1 and
# the phase margin there, from a sweep of 1 kHz to 1 GHz; a margin of 180
# degrees where the gain never reaches 1, and an error where it is still
# above 1 at 1 GHz or feeds back in the wrong sense at 1 kHz.
proc ::bitsiz::zcd::cm_loop {network} {
    set start 1e3
    set stop 1e9
    set steps 180
    set previous ""
    set offset 0.0
    for {set k 0} {$k <= $steps} {incr k} {
        set f [expr {$start * ($stop / $start) ** (double($k) / $steps)}]
        lassign [cm_gain $network $f] re im
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180 / acos(-1) + $offset}]
        if {$previous eq ""} {
            set dc $magnitude
            if {$re <= 0} {
                error "the common-mode loop feeds back in the wrong sense at 1 kHz"
            }
        } else {
            lassign $previous f0 m0 p0
            if {$phase - $p0 > 180} {
                set offset [expr {$offset - 360}]
                set phase [expr {$phase - 360}]
            } elseif {$phase - $p0 < -180} {
                set offset [expr {$offset + 360}]
                set phase [expr {$phase + 360}]
            }
            if {$m0 >= 1 && $magnitude < 1} {
                set t [expr {log($m0) / (log($m0) - log($magnitude))}]
                set at [expr {$p0 + $t * ($phase - $p0)}]
                return [dict create dc_gain $dc crossover_hz [expr {$f0 * ($f / $f0) ** $t}] \
                    margin_deg [expr {180 + $at}]]
            }
        }
        set previous [list $f $magnitude $phase]
    }
    if {$dc < 1} {
        return [dict create dc_gain $dc crossover_hz 0.0 margin_deg 180.0]
    }
    error "the common-mode loop's gain is still above 1 at [format %.3g $stop] Hz"
}

# Stage 1's netlist, schematic or extracted, as a subcircuit
# zcd_stage1_broken whose two sense devices, the nfets with a gate on an
# output and their ends on VDD and the CMFB tail node, have their gates on
# ports SP and SN of their own, so that a bench can drive them apart from
# the outputs (tests/cases/zcd/cm_loop.sp). An error where the subcircuit or
# the two devices are not found.
proc ::bitsiz::zcd::broken_sense {text} {
    set lines {}
    set split {}
    set found 0
    foreach line [split [string map [list "\n+ " " "] $text] \n] {
        if {[regexp -nocase {^\.subckt zcd_stage1 } $line]} {
            set line "[regsub {zcd_stage1} $line zcd_stage1_broken] SP SN"
            incr found
        } elseif {[regexp -nocase {^(X\S+) (\S+) (OUTP|OUTN) (\S+) (\S+) (\S*nfet\S*)(.*)$} $line \
                - name first gate second bulk model rest]
                && [lsort [string tolower [list $first $second]]] eq {ctail vdd}} {
            set port [expr {[string toupper $gate] eq "OUTP" ? "SP" : "SN"}]
            set line "$name $first $port $second $bulk $model$rest"
            lappend split $port
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "the netlist holds $found subcircuits zcd_stage1, not 1"
    }
    if {[lsort $split] ne {SN SP}} {
        error "the netlist's sense devices go to [list {*}[lsort $split]], not one to each output"
    }
    join $lines \n
}

# Three complex linear equations by Cramer's rule, or only the first
# `count` unknowns; entries are pairs of real and imaginary parts.
proc ::bitsiz::zcd::solve3 {a b {count 3}} {
    set d [det3 $a]
    lassign $d dr di
    set scale [expr {$dr * $dr + $di * $di}]
    if {$scale == 0} {
        error "the common-mode loop's equations are singular"
    }
    set result {}
    for {set col 0} {$col < $count} {incr col} {
        set m $a
        for {set row 0} {$row < 3} {incr row} {
            lset m $row $col [lindex $b $row]
        }
        lassign [det3 $m] nr ni
        lappend result [list [expr {($nr * $dr + $ni * $di) / $scale}] [expr {($ni * $dr - $nr * $di) / $scale}]]
    }
    return $result
}

proc ::bitsiz::zcd::cmul {x y} {
    lassign $x a b
    lassign $y c d
    list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]
}

proc ::bitsiz::zcd::det3 {m} {
    set total {0.0 0.0}
    foreach {i j k sign} {0 1 2 1 1 2 0 1 2 0 1 1 0 2 1 -1 1 0 2 -1 2 1 0 -1} {
        set term [cmul [cmul [lindex $m 0 $i] [lindex $m 1 $j]] [lindex $m 2 $k]]
        lassign $total tr ti
        lassign $term xr xi
        set total [list [expr {$tr + $sign * $xr}] [expr {$ti + $sign * $xi}]]
    }
    return $total
}

# A load's current at zero gate drive, with its output at VCM, over its
# share of the tail at code 1, where the tail mirrors the bias diode finger
# for finger. At 1 the loads pass the tail's whole current with VP at VDD,
# and the CMFB has lost the outputs (R26).
proc ::bitsiz::zcd::low_code_ratio {sizes cell corner code1 vcm} {
    set load [device_table $sizes $cell load $corner]
    set leak [dict get [::bitsiz::gmid::lookup [dict get $load table] -vgs 0 \
        -vds [expr {[dict get $corner vdd] - $vcm}]] id]
    set tail [expr {[dict get $sizes $cell tail fingers] * $code1 / [dict get $sizes zcd_bias diode fingers]}]
    expr {$leak / ($tail / 2.0 / [dict get $load fingers])}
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

namespace eval ::bitsiz::zcd {
    variable stages {zcd_stage1 zcd_stage2 zcd_stage3}
    variable slope_count 5

    # What stage 1's layout adds to each output node beyond the tables'
    # drains: its wiring, less the junction that its shared diffusion saves.
    # It is negative, from the extracted stage's bandwidth (doc/sizing.rst).
    variable layout_f -0.45e-15

    # the ideal source on the bias line of the stage and latch benches, and so of the latch fit
    variable bench_reference 252e-9

    # constraint margins, inside each limit of the request
    variable margins {
        gain_db 3
        bandwidth_mhz 0.35
        dispersion_ns 6
        current_ua 0.5
        offset_mv 0.8
        area_um2 250
        headroom_mv 10
        low_code 0.3
        cm_margin_deg 5
    }

    # The least phase margin of a stage's common-mode loop at balance, as
    # cm_loop predicts it. The predictor reads about 6.5 degrees above an
    # ngspice loop-gain run of stage 1 (zcd_sim-7.1); extracted, stage 1
    # rang past balance with at most 12.9 degrees in ngspice and holds
    # still with at least 32.2 (doc/stage1.rst, Common-mode loop).
    variable cm_margin_deg 30

    # footprint of a finger is (W + margin) by (L + margin), and the top
    # level's routing and ring are an allowance until it is drawn
    variable footprint_margin_um 0.58
    variable top_level_um2 400
    variable drawn_folder [file join $::bitsiz::root designs zcd]

    # operating points already found, by stage, corner and bias (cached_point)
    variable point_cache [dict create]
    variable dac_cache [dict create]
}

proc ::bitsiz::zcd::corner_label {corner} {
    format "%s %s C %s V" [dict get $corner process] [dict get $corner temp] [dict get $corner vdd]
}

# the two fast hot corners at the low supply, which the sizer prefers to
# meet but does not require
proc ::bitsiz::zcd::crossing {corner} {
    expr {[dict get $corner temp] == 85 && [dict get $corner vdd] == 0.95
        && [dict get $corner process] in {ff fs}}
}

# The DAC at its top code: the reference diode at IREF, every branch unit
# at its VSG with the bias line's VGS below it. The switches' drop is
# left out, because the 4 um units barely move with VSD.
proc ::bitsiz::zcd::dac_current {sizes corner iref} {
    variable settings
    set reference [device_table $sizes zcd_bias reference $corner]
    set diode [device_table $sizes zcd_bias diode $corner]
    set units 0
    foreach k {0 1 2 3 4 5} {
        set branch [device_table $sizes zcd_bias branch$k $corner]
        if {[dict get $branch table path] ne [dict get $reference table path]} {
            error "zcd_bias branch$k is not drawn as the reference's unit"
        }
        incr units [dict get $branch fingers]
    }
    set vdd [dict get $corner vdd]
    set vsg [dict get [::bitsiz::gmid::diode [dict get $reference table] \
        [expr {$iref / [dict get $reference fingers]}]] vgs]

    set vbias 0.5
    for {set i 0} {$i < [dict get $settings settle_iterations]} {incr i} {
        set unit [::bitsiz::gmid::lookup [dict get $reference table] -vgs $vsg -vds [expr {$vdd - $vbias}]]
        set current [expr {$units * [dict get $unit id]}]
        set next [dict get [::bitsiz::gmid::diode [dict get $diode table] \
            [expr {$current / [dict get $diode fingers]}]] vgs]
        if {abs($next - $vbias) < [dict get $settings settle_volts]} {
            return [dict create current $current vbias $next vsg $vsg units $units]
        }
        set vbias $next
    }
    error "bias DAC output did not settle in [dict get $settings settle_iterations] steps"
}

proc ::bitsiz::zcd::cached_dac {sizes corner iref} {
    variable dac_cache
    set key [list [dict get $sizes zcd_bias] $corner $iref $::bitsiz::gmid::directory]
    if {![dict exists $dac_cache $key]} {
        dict set dac_cache $key [dac_current $sizes $corner $iref]
    }
    dict get $dac_cache $key
}

# The load on one side of a stage at frequency f: a capacitance c, and a
# gate-drain capacitance cgd whose far end is driven at -gain through the
# next stage's own pole. Returned as the real and imaginary admittance.
proc ::bitsiz::zcd::load_admittance {load f} {
    dict with load {}
    set w [expr {2 * acos(-1) * $f}]
    set x [expr {$pole > 0 ? $f / $pole : 0.0}]
    set real [expr {$gain / (1 + $x * $x)}]
    set imaginary [expr {-$gain * $x / (1 + $x * $x)}]
    list [expr {-$w * $cgd * $imaginary}] [expr {$w * ($c + $cgd * (1 + $real))}]
}

# the differential gain at f over its DC value, each side its own load
proc ::bitsiz::zcd::relative_response {gout drains loads f} {
    set w [expr {2 * acos(-1) * $f}]
    set re 0.0
    set im 0.0
    foreach load $loads {
        lassign [load_admittance $load $f] real imaginary
        set yr [expr {$gout + $real}]
        set yi [expr {$w * $drains + $imaginary}]
        set magnitude [expr {$yr * $yr + $yi * $yi}]
        set re [expr {$re + $gout * $yr / $magnitude / [llength $loads]}]
        set im [expr {$im - $gout * $yi / $magnitude / [llength $loads]}]
    }
    expr {sqrt($re * $re + $im * $im)}
}

# -3 dB frequency by bisection in log frequency, to a fixed count
proc ::bitsiz::zcd::stage_bandwidth {gout drains loads} {
    set low 1e3
    set high 1e10
    if {[relative_response $gout $drains $loads $low] < sqrt(0.5)
            || [relative_response $gout $drains $loads $high] > sqrt(0.5)} {
        error "the stage's -3 dB frequency lies outside 1 kHz to 10 GHz"
    }
    for {set i 0} {$i < 50} {incr i} {
        set f [expr {sqrt($low * $high)}]
        if {[relative_response $gout $drains $loads $f] > sqrt(0.5)} {
            set low $f
        } else {
            set high $f
        }
    }
    expr {sqrt($low * $high)}
}

# A stage's operating point depends only on its own devices, the bias
# diode, the corner, the bias line's current, VCM and the tables it is
# read from, so each is kept and reused by every chain that holds the same
# stage. Failures are not kept.
proc ::bitsiz::zcd::cached_point {sizes cell corner reference vcm} {
    variable point_cache
    set key [list [dict get $sizes $cell] [dict get $sizes zcd_bias diode] $corner $reference $vcm \
        $::bitsiz::gmid::directory]
    if {![dict exists $point_cache $key]} {
        if {[dict size $point_cache] >= 200000} {
            set point_cache [dict create]
        }
        dict set point_cache $key [stage_point $sizes $cell $corner -reference $reference -vcm $vcm -load_f 0]
    }
    dict get $point_cache $key
}

# The stages at one corner, last first, because each stage's load holds
# the next pair's input: Cgs + Cgb, and Cgd with the next stage's gain
# across it through that stage's own pole. The last stage drives its own
# load on each side (the latch's input in the block).
proc ::bitsiz::zcd::chain_points {sizes corner reference vcm last args} {
    variable stages
    variable layout_f
    set options [::bitsiz::options $args [list -cells $stages -layout $layout_f]]
    dict with options {}
    set points [dict create]
    set next ""
    foreach cell [lreverse ${-cells}] {
        if {[catch {cached_point $sizes $cell $corner $reference $vcm} point]} {
            error "$cell: $point"
        }
        if {$next eq ""} {
            set loads {}
            foreach side {inp_f inn_f} {
                lappend loads [dict create c [expr {${-layout} + [dict get $last $side]}] \
                    cgd 0.0 gain 0.0 pole 0.0]
            }
        } else {
            set loads [lrepeat 2 [dict replace $next c [expr {${-layout} + [dict get $next c]}]]]
        }
        dict set point loads $loads
        dict set point bandwidth [stage_bandwidth [dict get $point gout] [dict get $point drains] $loads]

        # this stage's pair as the load of the one before
        set pair [dict get $point devices pair]
        set fingers [dict get $sizes $cell pair fingers]
        set cgd [expr {$fingers * [dict get $pair cgd]}]
        set next [dict create c [expr {$fingers * [dict get $pair cgg] - $cgd}] cgd $cgd \
            gain [dict get $point gain] pole [dict get $point bandwidth]]
        dict set point input [expr {[dict get $next c] + $cgd * (1 + [dict get $point gain])}]
        dict set points $cell $point
    }
    set ordered [dict create]
    foreach cell ${-cells} {
        dict set ordered $cell [dict get $points $cell]
    }
    return $ordered
}

# The input-referred variance of one device's current mismatch: its
# threshold share less its current-factor share at its own gm/ID. The two
# shares are correlated in the kit's models, so the cross term is kept.
proc ::bitsiz::zcd::device_variance {sigma gmid} {
    set vt [dict get $sigma vt_v]
    set beta [expr {[dict get $sigma beta] / $gmid}]
    expr {$vt * $vt + $beta * $beta - 2 * [dict get $sigma correlation] * $vt * $beta}
}

# input-referred offset sigma of one stage, the load's mismatch through
# gm_load / gm
proc ::bitsiz::zcd::stage_offset {mismatch sizes cell point} {
    set variance 0.0
    foreach role {pair load} {
        set size [dict get $sizes $cell $role]
        set sigma [::bitsiz::mismatch::pair_sigma $mismatch [dict get $size model] [dict get $size w_um] \
            [dict get $size l_um] [dict get $size fingers]]
        set device [dict get $point devices $role]
        set share [expr {$role eq "pair" ? 1.0
            : [dict get $size fingers] * [dict get $device gm] / [dict get $point gm]}]
        set variance [expr {$variance + $share ** 2 * [device_variance $sigma [dict get $device gmid]]}]
    }
    expr {sqrt($variance)}
}

# the latch's pair, by its threshold alone; it divides by the chain's gain
proc ::bitsiz::zcd::latch_offset {mismatch sizes} {
    set pair [dict get $sizes zcd_latch pair]
    dict get [::bitsiz::mismatch::pair_sigma $mismatch [dict get $pair model] [dict get $pair w_um] \
        [dict get $pair l_um] [dict get $pair fingers]] vt_v
}

# The chain's delay at each slope by the numerical cascade, and the latch's
# at the slope the chain hands it, which the fit refuses outside its range.
# The split into chain and latch is each part's own spread.
proc ::bitsiz::zcd::spread {chain fit corner slopes} {
    set result [dict create chain {} latch_slopes {} latch {} delays {}]
    foreach slope $slopes {
        set cascade [::bitsiz::delay::cascade $chain $slope]
        set latch_slope [dict get $cascade output_slope]
        set latch [::bitsiz::latch::delay $fit $corner $latch_slope]
        dict lappend result chain [dict get $cascade delay]
        dict lappend result latch_slopes $latch_slope
        dict lappend result latch $latch
        dict lappend result delays [expr {[dict get $cascade delay] + $latch}]
    }
    foreach {key list} {dispersion delays chain_dispersion chain latch_dispersion latch} {
        dict set result $key [::bitsiz::delay::dispersion [dict get $result $list]]
    }
    return $result
}

# every figure at one corner; a corner that cannot be evaluated is an error
# that names it
proc ::bitsiz::zcd::predict_corner {sizes corner request inputs {spread 1}} {
    if {[catch {predict_at $sizes $corner $request $inputs $spread} result]} {
        error "at [corner_label $corner]: $result"
    }
    return $result
}

# Without the spread, the figures leave out the delays and the dispersion,
# which cost most of the time, so that a search can screen on the rest.
proc ::bitsiz::zcd::predict_at {sizes corner request inputs {with_spread 1}} {
    variable slope_count
    variable bench_reference
    variable stages
    variable layout_f
    set fit [dict get $inputs fit]
    set mismatch [dict get $inputs mismatch]
    set iref [expr {[dict get $request bias iref_na] * 1e-9}]
    set vcm [dict get $request vcm_v]

    # bias line and stages
    set dac [cached_dac $sizes $corner $iref]
    set reference [dict get $dac current]
    set code1 [expr {$reference / [dict get $dac units]}]
    set last_input [::bitsiz::latch::input $fit $corner]
    set points [chain_points $sizes $corner $reference $vcm $last_input]

    # chain and latch over the slope range
    set chain {}
    set gain 1.0
    dict for {cell point} $points {
        lappend chain [::bitsiz::delay::stage [dict get $point gain] \
            [expr {1 / (2 * acos(-1) * [dict get $point bandwidth])}] [dict get $point vsw] \
            [dict get $point vlin]]
        set gain [expr {$gain * [dict get $point gain]}]
    }
    set slopes [::bitsiz::delay::log_slopes [expr {[dict get $request slope_v_per_ms min] * 1e3}] \
        [expr {[dict get $request slope_v_per_ms max] * 1e3}] $slope_count]
    if {$with_spread} {
        set spread [spread $chain $fit $corner $slopes]
    }

    # supply current at the top code, the latch's following the bias line
    set stage_current 0.0
    dict for {cell point} $points {
        set stage_current [expr {$stage_current + [dict get $point itail] + [dict get $point icmfb]}]
    }
    set latch_current [expr {[::bitsiz::latch::current $fit $corner] * 1e-6 * $reference / $bench_reference}]
    set current [expr {$stage_current + $reference + $iref + $latch_current}]

    # offset, each stage's divided by the gain before it
    set variance 0.0
    set before 1.0
    set stage_offsets {}
    dict for {cell point} $points {
        set sigma [stage_offset $mismatch $sizes $cell $point]
        lappend stage_offsets $sigma
        set variance [expr {$variance + ($sigma / $before) ** 2}]
        set before [expr {$before * [dict get $point gain]}]
    }
    set variance [expr {$variance + ([latch_offset $mismatch $sizes] / $before) ** 2}]

    # stage 1 alone as its own bench runs it: an ideal source on the bias
    # line and the request's load on each output, with its layout's adder
    set alone [cached_point $sizes zcd_stage1 $corner $bench_reference $vcm]
    set alone_f [expr {[dict get $request load_ff] * 1e-15 + $layout_f}]
    set alone_bw [expr {[dict get $alone gout] / (2 * acos(-1) * ([dict get $alone drains] + $alone_f))}]
    set alone_cm [cm_loop [cm_network $sizes zcd_stage1 $alone $alone_f [comp_f $sizes zcd_stage1]]]

    # each stage's common-mode loop with the next pair's common-mode input
    # on each output, its Cgd and Cgb, since its sources follow; the last
    # stage's with the lesser of the latch's two inputs
    set cm_loops [dict create]
    set cells [dict keys $points]
    foreach cell $cells next [lrange $cells 1 end] {
        if {$next eq ""} {
            set c_load [expr {min([dict get $last_input inp_f], [dict get $last_input inn_f])}]
        } else {
            set pair [dict get $points $next devices pair]
            set c_load [expr {[dict get $sizes $next pair fingers] * ([dict get $pair cgg] - [dict get $pair cgs])}]
        }
        set c_load [expr {$c_load + $layout_f}]
        dict set cm_loops $cell [cm_loop [cm_network $sizes $cell [dict get $points $cell] $c_load \
            [comp_f $sizes $cell]]]
    }

    set figures [dict create process [dict get $corner process] temp [dict get $corner temp] \
        vdd [dict get $corner vdd] crossing [crossing $corner] spread $with_spread \
        dac_na [expr {$reference * 1e9}] vbias_v [dict get $dac vbias] \
        stage1_alone_bw_mhz [expr {$alone_bw / 1e6}] \
        stage1_alone_cm_margin_deg [dict get $alone_cm margin_deg]]
    set k 0
    dict for {cell point} $points {
        dict set figures stages $cell [dict create \
            gain_db [dict get $point gain_db] \
            bw_mhz [expr {[dict get $point bandwidth] / 1e6}] \
            vsw_mv [expr {[dict get $point vsw] * 1e3}] \
            vlin_mv [expr {[dict get $point vlin] * 1e3}] \
            itail_ua [expr {[dict get $point itail] * 1e6}] \
            icmfb_ua [expr {[dict get $point icmfb] * 1e6}] \
            tail_vds_mv [expr {[dict get $point vtail] * 1e3}] \
            tail_headroom_mv [expr {[dict get $point tail_headroom] * 1e3}] \
            cmfb_headroom_mv [expr {[dict get $point cmfb_headroom] * 1e3}] \
            load_headroom_mv [expr {[dict get $point load_headroom] * 1e3}] \
            cmfb_ref_vds_mv [expr {([dict get $point vp] - [dict get $point vctail]) * 1e3}] \
            low_code_ratio [low_code_ratio $sizes $cell $corner $code1 $vcm] \
            drains_ff [expr {[dict get $point drains] * 1e15}] \
            load_ff [lmap load [dict get $point loads] {expr {[dict get $load c] * 1e15}}] \
            input_ff [expr {[dict get $point input] * 1e15}] \
            offset_mv [expr {[lindex $stage_offsets $k] * 1e3}] \
            cm_gain_db [expr {20 * log10([dict get $cm_loops $cell dc_gain])}] \
            cm_crossover_mhz [expr {[dict get $cm_loops $cell crossover_hz] / 1e6}] \
            cm_margin_deg [dict get $cm_loops $cell margin_deg]]
        incr k
    }
    dict set figures gain_db [expr {20 * log10($gain)}]
    dict set figures slopes_v_per_us [lmap slope $slopes {expr {$slope / 1e6}}]
    if {$with_spread} {
        foreach {key name scale} {chain chain_ns 1e9 latch_slopes latch_slopes_v_per_us 1e-6
                latch latch_ns 1e9 delays delays_ns 1e9} {
            dict set figures $name [lmap value [dict get $spread $key] {expr {$value * $scale}}]
        }
        foreach key {dispersion chain_dispersion latch_dispersion} {
            dict set figures ${key}_ns [expr {[dict get $spread $key] * 1e9}]
        }
    }
    dict set figures current_ua [expr {$current * 1e6}]
    dict set figures latch_ua [expr {$latch_current * 1e6}]
    dict set figures offset_mv [expr {sqrt($variance) * 1e3}]
    return $figures
}

# drawn area of a committed cell, from its LEF
proc ::bitsiz::zcd::drawn_area {cell {folder ""}} {
    variable drawn_folder
    if {$folder eq ""} {
        set folder $drawn_folder
    }
    set path [file join $folder $cell.lef]
    if {![file readable $path]} {
        return ""
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set start [string first "MACRO $cell\n" $text]
    if {$start < 0 || ![regexp -start $start {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]
            || ![string is double -strict $width] || ![string is double -strict $height]} {
        error "$path has no SIZE for $cell"
    }
    expr {$width * $height}
}

proc ::bitsiz::zcd::footprint {sizes cell} {
    variable footprint_margin_um
    set area 0.0
    foreach device [::bitsiz::cells::devices $cell $sizes] {
        if {[::bitsiz::cells::capacitor $device]} {
            continue
        }
        set area [expr {$area + [dict get $device fingers] * ([dict get $device w_um] + $footprint_margin_um)
            * ([dict get $device l_um] + $footprint_margin_um)}]
    }
    return $area
}

# The area under a cell's MIM capacitors, each with its bottom plate's
# 0.14 um enclosure. They lie over the devices, in metal 4 and 5, so a
# stage is at least this large and takes no more for them.
proc ::bitsiz::zcd::plates {sizes cell} {
    set area 0.0
    foreach device [::bitsiz::cells::devices $cell $sizes] {
        if {[::bitsiz::cells::capacitor $device]} {
            set area [expr {$area + [dict get $device fingers] * ([dict get $device w_um] + 0.28)
                * ([dict get $device l_um] + 0.28)}]
        }
    }
    return $area
}

# A stage's area is its device footprints times a packing factor, the
# drawn stages' area over the footprints of the sizes they were drawn from,
# so that common centroid, dummies and guard ring are carried over. The
# latch and the DAC keep their own designs, so their drawn area is taken.
proc ::bitsiz::zcd::area {sizes args} {
    variable stages
    variable top_level_um2
    variable drawn_folder
    set options [::bitsiz::options $args [list -folder $drawn_folder -drawn "" -packing ""]]
    dict with options {}
    if {${-drawn} eq "" && ${-packing} eq ""} {
        set -drawn [::bitsiz::cells::read_sizes [file join ${-folder} sizes.tcl]]
    }
    set drawn_total 0.0
    set footprint_total 0.0
    set rows [dict create]
    foreach cell [list {*}$stages zcd_latch zcd_bias] {
        # with a packing factor given, the stages' drawn areas are not read
        set drawn [expr {$cell in $stages && ${-packing} ne "" ? "" : [drawn_area $cell ${-folder}]}]
        dict set rows $cell [dict create footprint_um2 [footprint $sizes $cell] drawn_um2 $drawn]
        if {$drawn ne "" && $cell in $stages && ${-packing} eq ""} {
            set drawn_total [expr {$drawn_total + $drawn}]
            set footprint_total [expr {$footprint_total + [footprint ${-drawn} $cell]}]
        }
    }
    if {${-packing} ne ""} {
        if {![string is double -strict ${-packing}] || ${-packing} < 1} {
            error "packing factor '${-packing}' is not a number of at least 1"
        }
        set packing ${-packing}
    } elseif {$footprint_total == 0} {
        error "no drawn stage in ${-folder} to calibrate the packing factor on"
    } else {
        set packing [expr {$drawn_total / $footprint_total}]
    }
    set total $top_level_um2
    dict for {cell row} $rows {
        if {$cell in $stages} {
            set estimate [expr {max($packing * [dict get $row footprint_um2], [plates $sizes $cell])}]
        } elseif {[dict get $row drawn_um2] ne ""} {
            set estimate [dict get $row drawn_um2]
        } else {
            error "$cell has no drawn area in ${-folder}"
        }
        dict set rows $cell estimate_um2 $estimate
        set total [expr {$total + $estimate}]
    }
    dict create packing $packing top_level_um2 $top_level_um2 cells $rows area_um2 $total
}

# every evaluation corner of one sizes file, and the area
proc ::bitsiz::zcd::predict {sizes request args} {
    set options [::bitsiz::options $args [list -fit "" -mismatch "" -corners "" -folder ""]]
    dict with options {}
    set inputs [dict create fit [::bitsiz::latch::read ${-fit}] mismatch [::bitsiz::mismatch::read ${-mismatch}]]
    set corners [expr {${-corners} eq "" ? [::bitsiz::latch::corners] : ${-corners}}]
    set figures [dict create]
    foreach corner $corners {
        dict set figures [corner_label $corner] [predict_corner $sizes $corner $request $inputs]
    }
    set area [expr {${-folder} eq "" ? [area $sizes] : [area $sizes -folder ${-folder}]}]
    dict create corners $figures area $area
}

# Each constraint at every corner: the value, its bound with the margin,
# and the slack, positive inside. Per constraint the worst of the table
# corners is the one with least slack, the first of equals, and the worst
# of the crossings is reported apart.
proc ::bitsiz::zcd::constraints {request margins} {
    variable cm_margin_deg
    foreach key {gain_db bandwidth_mhz dispersion_ns current_ua offset_mv area_um2 headroom_mv low_code
            cm_margin_deg} {
        if {![dict exists $margins $key] || ![string is double -strict [dict get $margins $key]]
                || [dict get $margins $key] < 0} {
            error "margin $key is missing or not a number of at least 0"
        }
    }
    list \
        [list gain min [dict get $request gain_db min] [dict get $margins gain_db] dB] \
        [list bandwidth min [dict get $request stage_bandwidth_mhz] [dict get $margins bandwidth_mhz] MHz] \
        [list stage1_alone min [dict get $request stage_bandwidth_mhz] [dict get $margins bandwidth_mhz] MHz] \
        [list dispersion max [dict get $request dispersion_ns] [dict get $margins dispersion_ns] ns] \
        [list current max [dict get $request current_ua] [dict get $margins current_ua] uA] \
        [list offset max [dict get $request offset_sigma_mv] [dict get $margins offset_mv] mV] \
        [list headroom min 0 [dict get $margins headroom_mv] mV] \
        [list low_code max 1 [dict get $margins low_code] ratio] \
        [list cm_margin min $cm_margin_deg [dict get $margins cm_margin_deg] deg] \
        [list area max [dict get $request area_um2] [dict get $margins area_um2] um2]
}

# the figure a constraint judges at one corner, and what decides it; the
# low-code row is judged stage by stage
proc ::bitsiz::zcd::judged {name figures {stage ""}} {
    switch -- $name {
        gain {
            return [list [dict get $figures gain_db] chain]
        }
        bandwidth {
            set pairs {}
            dict for {cell stage} [dict get $figures stages] {
                lappend pairs [list [dict get $stage bw_mhz] $cell]
            }
            return [::bitsiz::gmid::least $pairs]
        }
        dispersion {
            if {[dict exists $figures spread] && ![dict get $figures spread]} {
                return {}
            }
            return [list [dict get $figures dispersion_ns] \
                [format "chain %.1f ns, latch %.1f ns" [dict get $figures chain_dispersion_ns] \
                    [dict get $figures latch_dispersion_ns]]]
        }
        current {
            return [list [dict get $figures current_ua] block]
        }
        stage1_alone {
            return [list [dict get $figures stage1_alone_bw_mhz] "zcd_stage1 into its bench's load"]
        }
        offset {
            return [list [dict get $figures offset_mv] block]
        }
        low_code {
            return [list [dict get $figures stages $stage low_code_ratio] "$stage loads"]
        }
        cm_margin {
            set pairs [list [list [dict get $figures stage1_alone_cm_margin_deg] "zcd_stage1 into its bench's load"]]
            dict for {cell stage} [dict get $figures stages] {
                lappend pairs [list [dict get $stage cm_margin_deg] $cell]
            }
            return [::bitsiz::gmid::least $pairs]
        }
        headroom {
            set pairs {}
            dict for {cell stage} [dict get $figures stages] {
                foreach kind {tail cmfb load} {
                    lappend pairs [list [dict get $stage ${kind}_headroom_mv] "$cell $kind"]
                }
            }
            return [::bitsiz::gmid::least $pairs]
        }
    }
    error "no constraint $name"
}

proc ::bitsiz::zcd::slack {sense bound margin value} {
    if {![string is double -strict $value]} {
        error "value '$value' is not a number"
    }
    expr {$sense eq "min" ? $value - ($bound + $margin) : ($bound - $margin) - $value}
}

proc ::bitsiz::zcd::checks {prediction request margins {names ""}} {
    set rows {}
    foreach constraint [constraints $request $margins] {
        lassign $constraint name sense bound margin unit
        if {$names ne "" && $name ni $names} {
            continue
        }
        if {$name eq "area"} {
            set value [dict get $prediction area area_um2]
            lappend rows [dict create constraint $name corner - crossing 0 value $value \
                bound $bound margin $margin unit $unit sense $sense what block \
                slack [slack $sense $bound $margin $value]]
            continue
        }

        # each stage's loads are a low-code row of their own, so that a
        # search sees every stage it mends
        set scopes [list ""]
        if {$name eq "low_code"} {
            set first [lindex [dict values [dict get $prediction corners]] 0]
            set scopes [dict keys [dict get $first stages]]
        }
        foreach scope $scopes {
            foreach group {0 1} {
                set worst ""
                dict for {label figures} [dict get $prediction corners] {
                    if {[dict get $figures crossing] != $group} {
                        continue
                    }
                    set judged [judged $name $figures $scope]
                    if {![llength $judged]} {
                        continue
                    }
                    lassign $judged value what
                    set row [dict create constraint $name corner $label crossing $group value $value \
                        bound $bound margin $margin unit $unit sense $sense what $what \
                        slack [slack $sense $bound $margin $value]]
                    if {$worst eq "" || [dict get $row slack] < [dict get $worst slack]} {
                        set worst $row
                    }
                }
                if {$worst eq "" && !$group} {
                    error "the prediction holds no table corner that judges $name"
                }
                if {$worst ne ""} {
                    lappend rows $worst
                }
            }
        }
    }
    return $rows
}

# a design is accepted when every constraint holds at its worst table corner
proc ::bitsiz::zcd::accepted {rows} {
    foreach row $rows {
        if {![dict get $row crossing] && [dict get $row slack] < 0} {
            return 0
        }
    }
    return 1
}

proc ::bitsiz::zcd::checks_table {rows} {
    set lines [list [format "%-11s %-26s %10s %14s %8s %9s  %-8s %s" constraint corner value bound margin \
        slack verdict "decided by"]]
    foreach row $rows {
        dict with row {}
        set verdict [expr {$slack >= 0 ? "met" : ($crossing ? "short" : "unmet")}]
        set where [expr {$crossing ? "$corner (crossing)" : $corner}]
        lappend lines [format "%-11s %-26s %10.4g %4s %9.4g %8.4g %9.4g  %-8s %s" $constraint $where \
            $value $sense $bound $margin $slack $verdict "$what ($unit)"]
    }
    join $lines \n
}

proc ::bitsiz::zcd::corner_table {prediction} {
    set lines [list [format "%-16s %7s %7s %7s %7s %7s %7s %7s %7s %6s" corner "DAC nA" "gain dB" \
        "bw1 MHz" "bw2 MHz" "bw3 MHz" "disp ns" "chain" "latch" "I uA"]]
    dict for {label figures} [dict get $prediction corners] {
        set bandwidths [lmap cell [dict keys [dict get $figures stages]] {
            dict get $figures stages $cell bw_mhz
        }]
        lappend lines [format "%-16s %7.1f %7.2f %7.3f %7.3f %7.3f %7.1f %7.1f %7.1f %6.3f" $label \
            [dict get $figures dac_na] [dict get $figures gain_db] {*}$bandwidths \
            [dict get $figures dispersion_ns] [dict get $figures chain_dispersion_ns] \
            [dict get $figures latch_dispersion_ns] [dict get $figures current_ua]]
    }
    join $lines \n
}

# a data file of the prediction, numbers to five figures so that the same
# sizes give the same bytes
proc ::bitsiz::zcd::rounded {value} {
    if {[string is double -strict $value] && ![string is integer -strict $value]} {
        return [format %.5g $value]
    }
    if {[llength $value] > 1} {
        if {[llength $value] % 2 == 0 && ![string is double -strict [lindex $value 0]]} {
            set result {}
            foreach {key item} $value {
                lappend result $key [rounded $item]
            }
            return $result
        }
        return [lmap item $value {rounded $item}]
    }
    return $value
}

proc ::bitsiz::zcd::write_prediction {path prediction sources} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# written by bitsiz predict from [join $sources {, }]"
    puts $channel [list kind {bitsiz zcd prediction 1}]
    puts $channel "area [list [rounded [dict get $prediction area]]]"
    puts $channel "corners \{"
    dict for {label figures} [dict get $prediction corners] {
        puts $channel "    [list $label] [list [rounded $figures]]"
    }
    puts $channel "\}"
    close $channel
    return $path
}

proc ::bitsiz::zcd::command {arguments} {
    variable margins
    set options [::bitsiz::options $arguments [dict create \
        --sizes [file join $::bitsiz::root designs zcd sizes.tcl] \
        --request [file join $::bitsiz::root specs zcd.tcl] \
        --output "" --fit "" --mismatch "" --zero-margins 0]]
    dict with options {}
    set request [::bitsiz::spec::read ${--request}]
    if {[dict get $request block] ne "zcd"} {
        error "${--request} is a request of block [dict get $request block], not zcd"
    }
    set sizes [::bitsiz::cells::read_sizes ${--sizes}]
    foreach cell [list {*}$::bitsiz::zcd::stages zcd_latch zcd_bias] {
        ::bitsiz::cells::devices $cell $sizes
    }
    set started [clock milliseconds]
    set prediction [predict $sizes $request -fit ${--fit} -mismatch ${--mismatch}]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set used [expr {${--zero-margins} ? [dict map {key value} $margins {expr 0}] : $margins}]
    set rows [checks $prediction $request $used]

    puts [corner_table $prediction]
    puts ""
    set area [dict get $prediction area]
    puts [format "area %.0f um2: packing %.3f on the drawn stages, top level %.0f um2" \
        [dict get $area area_um2] [dict get $area packing] [dict get $area top_level_um2]]
    dict for {cell row} [dict get $area cells] {
        puts [format "  %-10s footprint %7.1f um2  estimate %7.1f um2  drawn %s" $cell \
            [dict get $row footprint_um2] [dict get $row estimate_um2] \
            [expr {[dict get $row drawn_um2] eq "" ? "-" : [format "%.1f um2" [dict get $row drawn_um2]]}]]
    }
    puts ""
    puts [checks_table $rows]
    puts [format "%s at the table corners, %d corners in %.1f s" \
        [expr {[accepted $rows] ? "every constraint met" : "not every constraint met"}] \
        [dict size [dict get $prediction corners]] $seconds]
    if {${--output} ne ""} {
        puts [write_prediction ${--output} $prediction [list ${--sizes} ${--request}]]
    }
}

# sign-off corners by name, from the [[corner]] tables of a limits file
proc ::bitsiz::zcd::signoff_corners {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set corners [dict create]
    foreach block [lrange [split [string map [list "\[\[corner\]\]" \x01] $text] \x01] 1 end] {
        set block [lindex [split [string map [list "\[\[" \x02] $block] \x02] 0]
        set corner [dict create]
        foreach key {name process vdd temp} {
            if {![regexp -line "^$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?\\s*$" $block -> value]} {
                error "$path: a corner has no $key"
            }
            dict set corner $key $value
        }
        dict set corners [dict get $corner name] [dict remove $corner name]
    }
    if {![dict size $corners]} {
        error "$path holds no corner"
    }
    return $corners
}

# Stage 1 as its own benches run it: an ideal source on the bias line and
# 5 fF a side, with its layout's net adder.
proc ::bitsiz::zcd::alone_point {sizes corner vcm} {
    variable layout_f
    variable bench_reference
    stage_point $sizes zcd_stage1 $corner -reference $bench_reference -vcm $vcm \
        -load_f [expr {5e-15 + $layout_f}]
}

# Stage 1 as its own benches run it, beside signoff's
# measurements of the extracted cell. The measured output node is the
# predicted output conductance over 2 pi times the measured bandwidth. The
# DAC's top code is set beside its own bench.
proc ::bitsiz::zcd::stage1_comparison {sizes request mismatch runs corners} {
    set values [file join $runs values.csv]
    if {![file readable $values]} {
        error "cannot read $values"
    }
    set channel [open $values r]
    set offsets [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^stage1_alone_offset,"(\w+), sigma of \d+ samples",([^,]+),mV,} $line -> corner sigma]} {
            dict set offsets $corner $sigma
        }
    }
    close $channel

    set comparison [dict create]
    dict for {name corner} $corners {
        set log [file join $runs stage_ac $name run.log]
        set ac [::bitsiz::ngspice::log_figures $log {gain_db bw_mhz tail_vds_mv}]
        set transfer [::bitsiz::ngspice::log_figures [file join $runs stage_transfer $name run.log] \
            {vsw_mv vlin_mv}]
        set dac [::bitsiz::ngspice::log_figures [file join $runs bias_code $name run.log] {top_na}]
        if {![dict exists $offsets $name]} {
            error "$values has no stage 1 offset at $name"
        }
        set point [alone_point $sizes $corner [dict get $request vcm_v]]
        set predicted [dict create \
            gain_db [dict get $point gain_db] \
            bw_mhz [expr {[dict get $point bandwidth] / 1e6}] \
            vsw_mv [expr {[dict get $point vsw] * 1e3}] \
            vlin_mv [expr {[dict get $point vlin] * 1e3}] \
            tail_vds_mv [expr {[dict get $point vtail] * 1e3}] \
            offset_mv [expr {[stage_offset $mismatch $sizes zcd_stage1 $point] * 1e3}] \
            top_na [expr {[dict get [dac_current $sizes $corner \
                [expr {[dict get $request bias iref_na] * 1e-9}]] current] * 1e9}]]
        set measured [dict merge $ac $transfer $dac [dict create offset_mv [dict get $offsets $name] \
            node_ff [expr {[dict get $point gout] / (2 * acos(-1) * [dict get $ac bw_mhz] * 1e6) * 1e15}]]]
        dict set predicted node_ff [expr {[dict get $point cout] * 1e15}]
        dict set comparison $name [dict create predicted $predicted measured $measured]
    }
    return $comparison
}

proc ::bitsiz::zcd::stage1_table {comparison} {
    set labels {gain_db "gain (dB)" bw_mhz "bandwidth (MHz)" node_ff "output node (fF)" vsw_mv "VSW (mV)" vlin_mv "Vlin (mV)"
        tail_vds_mv "tail VDS (mV)" offset_mv "offset sigma (mV)" top_na "DAC top code (nA)"}
    set lines [list [format "%-10s %-18s %10s %10s %7s" corner figure predicted measured ratio]]
    dict for {corner both} $comparison {
        dict for {key label} $labels {
            set p [dict get $both predicted $key]
            set m [dict get $both measured $key]
            set ratio [expr {$key eq "gain_db" ? pow(10, ($p - $m) / 20.0) : $p / $m}]
            lappend lines [format "%-10s %-18s %10.4g %10.4g %7.3f" $corner $label $p $m $ratio]
        }
    }
    join $lines \n
}
