namespace eval ::bitsiz::delay {
    variable settings {
        halley_iterations 12
        steps_per_tau 50
        lead_taus 12
        tail_taus 3
        bisections 40
    }
    variable no_latch "latch term zero: no latch fit exists"

    # what compare reads from each stage bench
    variable bench_figures {
        stage_ac {gain_db bw_mhz}
        stage_transfer {vsw_mv vlin_mv av_dc}
        stage_delay {slope1_v_per_us slope2_v_per_us slope3_v_per_us slope4_v_per_us
            slope5_v_per_us delay1_ns delay2_ns delay3_ns delay4_ns delay5_ns}
    }
}

proc ::bitsiz::delay::number {name value} {
    if {![string is double -strict $value]} {
        error "$name '$value' is not a number"
    }
    return [expr {double($value)}]
}

proc ::bitsiz::delay::positive {name value} {
    set value [number $name $value]
    if {$value <= 0} {
        error "$name '$value' must be positive"
    }
    return $value
}

# principal branch of Lambert's W, Halley iteration
proc ::bitsiz::delay::lambert_w0 {y} {
    variable settings
    set y [number "lambert_w0 argument" $y]
    set branch [expr {-exp(-1.0)}]
    if {$y < $branch} {
        error "lambert_w0 argument $y is below -1/e, where W has no real value"
    }

    # series about the branch point keeps the guess close where W' is infinite
    set distance [expr {exp(1.0) * $y + 1.0}]
    if {$distance <= 0} {
        return -1.0
    }
    if {$y < -0.25} {
        set p [expr {sqrt(2.0 * $distance)}]
        set w [expr {-1.0 + $p - $p * $p / 3.0 + 11.0 / 72.0 * $p * $p * $p}]
    } elseif {$y < 3.0} {
        set w [expr {log(1.0 + $y)}]
    } else {
        set w [expr {log($y) - log(log($y))}]
    }

    for {set i 0} {$i < [dict get $settings halley_iterations]} {incr i} {
        set ew [expr {exp($w)}]
        set f [expr {$w * $ew - $y}]
        if {$f == 0 || $w == -1.0} {
            break
        }
        set denominator [expr {$ew * ($w + 1.0) - ($w + 2.0) * $f / (2.0 * $w + 2.0)}]
        if {$denominator == 0} {
            break
        }
        set w [expr {$w - $f / $denominator}]
    }
    return $w
}

# a stage: av, tau in s, vsw (output clamp) and vlin (input at which the
# transconductor's current saturates) in V
proc ::bitsiz::delay::stage {av tau vsw {vlin ""}} {
    set av [positive AV $av]
    set tau [positive tau $tau]
    set vsw [positive VSW $vsw]
    if {$vlin eq ""} {
        set vlin [expr {$vsw / $av}]
    }
    set vlin [positive Vlin $vlin]
    if {$vlin < $vsw / $av * (1 - 1e-12)} {
        error "Vlin $vlin is under VSW/AV [expr {$vsw / $av}], so the output can never reach its clamp"
    }
    return [dict create av $av tau $tau vsw $vsw vlin $vlin]
}

proc ::bitsiz::delay::check_stage {stage} {
    foreach key {av tau vsw vlin} {
        if {[catch {dict get $stage $key} value]} {
            error "stage '$stage' has no $key"
        }
    }
    return [stage [dict get $stage av] [dict get $stage tau] [dict get $stage vsw] \
        [dict get $stage vlin]]
}

# the thesis's stage, Vlin = VSW/AV
proc ::bitsiz::delay::one_limit {stage} {
    set stage [check_stage $stage]
    dict set stage vlin [expr {[dict get $stage vsw] / [dict get $stage av]}]
    return $stage
}

# thesis equation 3.3
proc ::bitsiz::delay::closed_form {stage slope} {
    set stage [check_stage $stage]
    set slope [positive slope $slope]
    dict with stage {}
    set x [expr {$vsw / ($slope * $av * $tau)}]
    return [expr {$tau * ([lambert_w0 [expr {-exp(-(1.0 + $x))}]] + 1.0)}]
}

# per-stage sum, each stage fed the slope times the gain before it
proc ::bitsiz::delay::stage_sum {stages slope {latch ""}} {
    set slope [positive slope $slope]
    if {[llength $stages] == 0} {
        error "a chain needs at least one stage"
    }
    set total 0.0
    set delays {}
    set seen $slope
    foreach stage $stages {
        set stage [check_stage $stage]
        set delay [closed_form $stage $seen]
        lappend delays $delay
        set total [expr {$total + $delay}]
        set seen [expr {$seen * [dict get $stage av]}]
    }
    set result [dict create delay $total stages $delays output_slope $seen]
    return [add_latch $result $latch $seen]
}

# the latch term at one evaluation corner (process, temp and vdd) from the
# fit file, or none where no fit has been made, so that the chain keeps its flag
proc ::bitsiz::delay::latch_term {corner {path ""}} {
    if {$path eq ""} {
        set path $::bitsiz::latch::path
    }
    if {![file exists $path]} {
        return ""
    }
    set fit [::bitsiz::latch::read $path]
    ::bitsiz::latch::entry $fit $corner
    return [list ::bitsiz::latch::delay $fit $corner]
}

proc ::bitsiz::delay::add_latch {result latch slope} {
    variable no_latch
    if {$latch eq ""} {
        dict set result latch 0.0
        dict set result flag $no_latch
        return $result
    }
    set term [number "latch delay" [{*}$latch $slope]]
    if {$term < 0} {
        error "latch delay $term at slope $slope is negative"
    }
    dict set result latch $term
    dict set result delay [expr {[dict get $result delay] + $term}]
    dict set result flag ""
    return $result
}

# output rates, input ramp crossing zero at t = 0
proc ::bitsiz::delay::rates {stages slope t outputs} {
    set rates {}
    set input [expr {$slope * $t}]
    foreach stage $stages output $outputs {
        dict with stage {}
        if {$input > $vlin} {
            set drive [expr {$av * $vlin}]
        } elseif {$input < -$vlin} {
            set drive [expr {-$av * $vlin}]
        } else {
            set drive [expr {$av * $input}]
        }
        set rate [expr {($drive - $output) / $tau}]
        if {($output >= $vsw && $rate > 0) || ($output <= -$vsw && $rate < 0)} {
            set rate 0.0
        }
        lappend rates $rate
        set input $output
    }
    return $rates
}

# the same rates from each stage's av, tau, vsw and vlin as a plain list,
# which the integration calls four times a step
proc ::bitsiz::delay::rates_of {limits slope t outputs} {
    set rates {}
    set input [expr {$slope * $t}]
    foreach limit $limits output $outputs {
        lassign $limit av tau vsw vlin
        if {$input > $vlin} {
            set drive [expr {$av * $vlin}]
        } elseif {$input < -$vlin} {
            set drive [expr {-$av * $vlin}]
        } else {
            set drive [expr {$av * $input}]
        }
        set rate [expr {($drive - $output) / $tau}]
        if {($output >= $vsw && $rate > 0) || ($output <= -$vsw && $rate < 0)} {
            set rate 0.0
        }
        lappend rates $rate
        set input $output
    }
    return $rates
}

# stage 1 from its exact ramp response (equation 3.2), every later stage
# tracking its input or held at its lower clamp
proc ::bitsiz::delay::start_state {stages slope t} {
    set first [lindex $stages 0]
    dict with first {}
    set release [expr {-$vsw / ($slope * $av)}]
    if {$t <= $release} {
        set outputs [list [expr {-$vsw}]]
    } else {
        set outputs [list [expr {$av * $slope * ($t - $tau + $tau * exp(-($t - $release) / $tau))}]]
    }

    for {set k 1} {$k < [llength $stages]} {incr k} {
        set rate [lindex [rates [lrange $stages 0 $k-1] $slope $t $outputs] end]
        set input [lindex $outputs end]
        set stage [lindex $stages $k]
        dict with stage {}
        if {$input < -$vlin} {
            set output [expr {-$vsw}]
        } else {
            set output [expr {$av * ($input - $tau * $rate)}]
            set output [expr {max(-$vsw, min($vsw, $output))}]
        }
        lappend outputs $output
    }
    return $outputs
}

proc ::bitsiz::delay::axpy {vector scale step} {
    lmap value $vector rate $step {expr {$value + $scale * $rate}}
}

# zero crossing of the cubic Hermite over one step
proc ::bitsiz::delay::hermite_zero {t0 h y0 y1 d0 d1} {
    variable settings
    set low 0.0
    set high 1.0
    for {set i 0} {$i < [dict get $settings bisections]} {incr i} {
        set s [expr {($low + $high) / 2.0}]
        set value [expr {(2*$s**3 - 3*$s**2 + 1) * $y0 + ($s**3 - 2*$s**2 + $s) * $h * $d0 \
            + (-2*$s**3 + 3*$s**2) * $y1 + ($s**3 - $s**2) * $h * $d1}]
        if {$value < 0} {
            set low $s
        } else {
            set high $s
        }
    }
    set s [expr {($low + $high) / 2.0}]
    set time [expr {$t0 + $s * $h}]
    set rate [expr {((6*$s**2 - 6*$s) * $y0 + (3*$s**2 - 4*$s + 1) * $h * $d0 \
        + (-6*$s**2 + 6*$s) * $y1 + (3*$s**2 - 2*$s) * $h * $d1) / $h}]
    return [list $time $rate]
}

# RK4 over a window set by the stages alone, so that a slow ramp costs no
# more steps than a fast one
proc ::bitsiz::delay::cascade {stages slope {latch ""}} {
    variable settings
    set slope [positive slope $slope]
    if {[llength $stages] == 0} {
        error "a chain needs at least one stage"
    }
    set stages [lmap stage $stages {check_stage $stage}]
    set taus [lmap stage $stages {dict get $stage tau}]
    set shortest [tcl::mathfunc::min {*}$taus]
    set longest [tcl::mathfunc::max {*}$taus]
    set total [tcl::mathfunc::double [::tcl::mathop::+ {*}$taus]]

    set start [expr {-[dict get $settings lead_taus] * $longest}]
    set stop [expr {[dict get $settings tail_taus] * $total}]
    set steps [expr {int(ceil(($stop - $start) / $shortest * [dict get $settings steps_per_tau]))}]
    set h [expr {($stop - $start) / $steps}]

    set outputs [start_state $stages $slope $start]
    set count [llength $stages]
    foreach output $outputs {
        if {$output >= 0} {
            error "stage output starts at $output V, above zero, at slope $slope"
        }
    }
    set crossings [lrepeat $count ""]
    set limits [lmap stage $stages {
        list [dict get $stage av] [dict get $stage tau] [dict get $stage vsw] [dict get $stage vlin]
    }]
    set clamps [lmap stage $stages {dict get $stage vsw}]
    set rates [rates_of $limits $slope $start $outputs]

    for {set n 0} {$n < $steps} {incr n} {
        set t [expr {$start + $n * $h}]
        set k1 $rates
        set k2 [rates_of $limits $slope [expr {$t + $h / 2}] [axpy $outputs [expr {$h / 2}] $k1]]
        set k3 [rates_of $limits $slope [expr {$t + $h / 2}] [axpy $outputs [expr {$h / 2}] $k2]]
        set k4 [rates_of $limits $slope [expr {$t + $h}] [axpy $outputs $h $k3]]
        set next {}
        foreach value $outputs a $k1 b $k2 c $k3 d $k4 vsw $clamps {
            set value [expr {$value + $h / 6 * ($a + 2 * $b + 2 * $c + $d)}]
            lappend next [expr {max(-$vsw, min($vsw, $value))}]
        }
        set next_rates [rates_of $limits $slope [expr {$t + $h}] $next]

        for {set k 0} {$k < $count} {incr k} {
            if {[lindex $crossings $k] eq "" && [lindex $next $k] >= 0} {
                lset crossings $k [hermite_zero $t $h [lindex $outputs $k] [lindex $next $k] \
                    [lindex $rates $k] [lindex $next_rates $k]]
            }
        }
        set outputs $next
        set rates $next_rates
    }

    set times {}
    foreach crossing $crossings {
        if {$crossing eq ""} {
            error "stage [expr {[llength $times] + 1}] does not cross zero within\
                [format %.4g [expr {$stop * 1e9}]] ns of the input at slope $slope"
        }
        lappend times [lindex $crossing 0]
    }
    set delays {}
    set before 0.0
    foreach time $times {
        lappend delays [expr {$time - $before}]
        set before $time
    }
    set output_slope [lindex $crossings end 1]
    set result [dict create delay [lindex $times end] stages $delays output_slope $output_slope \
        steps $steps]
    return [add_latch $result $latch $output_slope]
}

proc ::bitsiz::delay::dispersion {delays} {
    if {[llength $delays] == 0} {
        error "dispersion of an empty list of delays"
    }
    foreach delay $delays {
        number delay $delay
    }
    return [expr {double([tcl::mathfunc::max {*}$delays] - [tcl::mathfunc::min {*}$delays])}]
}

# evenly in log slope, ends included
proc ::bitsiz::delay::log_slopes {least greatest {count 5}} {
    set least [positive "least slope" $least]
    set greatest [positive "greatest slope" $greatest]
    if {$least >= $greatest} {
        error "least slope $least is not below the greatest, $greatest"
    }
    if {![string is integer -strict $count] || $count < 2} {
        error "slope count '$count' must be an integer of at least 2"
    }
    set ratio [expr {log($greatest / $least) / ($count - 1)}]
    set slopes {}
    for {set i 0} {$i < $count} {incr i} {
        lappend slopes [expr {$i == $count - 1 ? $greatest : $least * exp($i * $ratio)}]
    }
    return $slopes
}

proc ::bitsiz::delay::chain_dispersion {method stages slopes {latch ""}} {
    if {$method ni {sum cascade}} {
        error "method '$method' is not sum or cascade"
    }
    set command [expr {$method eq "sum" ? "stage_sum" : "cascade"}]
    set delays {}
    set flag ""
    foreach slope $slopes {
        set result [$command $stages $slope $latch]
        lappend delays [dict get $result delay]
        set flag [dict get $result flag]
    }
    return [dict create delays $delays dispersion [dispersion $delays] flag $flag]
}

# gain and bandwidth from stage_ac, clamp and input range from stage_transfer
proc ::bitsiz::delay::measured_stage {figures} {
    foreach key {gain_db bw_mhz vsw_mv vlin_mv} {
        if {![dict exists $figures $key]} {
            error "figures have no $key"
        }
        number $key [dict get $figures $key]
    }
    set av [expr {10 ** ([dict get $figures gain_db] / 20.0)}]
    set tau [expr {1 / (2 * acos(-1) * [positive bw_mhz [dict get $figures bw_mhz]] * 1e6)}]
    stage $av $tau [expr {[dict get $figures vsw_mv] / 1e3}] [expr {[dict get $figures vlin_mv] / 1e3}]
}

# the slow end is either the chain's slow-slope limit (one tau a stage) or a
# ramp 100 times slower than the fastest
proc ::bitsiz::delay::identical_dispersion {options bandwidth} {
    dict with options {}
    set av [expr {10 ** ($gain_db / 20.0 / $count)}]
    set tau [expr {1 / (2 * acos(-1) * $bandwidth)}]
    set one [stage $av $tau $vsw [expr {$vlin_ratio * $vsw / $av}]]
    set chain [lrepeat $count $one]
    set command [expr {$method eq "sum" ? "stage_sum" : "cascade"}]
    set fast [dict get [$command $chain $slope] delay]
    if {$reading eq "taus"} {
        set slow [expr {$count * $tau}]
    } else {
        set slow [dict get [$command $chain [expr {$slope / 100.0}]] delay]
    }
    return [dispersion [list $slow $fast]]
}

# least stage bandwidth in MHz, rounded up to 0.01 MHz
proc ::bitsiz::delay::least_bandwidth {args} {
    set options [::bitsiz::options $args {-method sum -reading taus -gain_db 80 -count 3 \
        -vsw 0.4 -vlin_ratio 1.0 -slope 125663.706 -limit 60e-9 -low 0.5e6 -high 50e6 \
        -iterations 16}]
    set settings [dict create]
    dict for {key value} $options {
        dict set settings [string range $key 1 end] $value
    }
    if {[dict get $settings method] ni {sum cascade}} {
        error "method '[dict get $settings method]' is not sum or cascade"
    }
    if {[dict get $settings reading] ni {taus slow100}} {
        error "reading '[dict get $settings reading]' is not taus or slow100"
    }
    set low [dict get $settings low]
    set high [dict get $settings high]
    set limit [dict get $settings limit]
    if {[identical_dispersion $settings $high] > $limit} {
        error "dispersion at [expr {$high / 1e6}] MHz is still over the limit"
    }
    if {[identical_dispersion $settings $low] <= $limit} {
        error "dispersion at [expr {$low / 1e6}] MHz is already within the limit"
    }
    for {set i 0} {$i < [dict get $settings iterations]} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[identical_dispersion $settings $middle] <= $limit} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {ceil($high / 1e4) / 100.0}]
}

# thesis figure 3.11
proc ::bitsiz::delay::recompute {vlin_ratio {source ""}} {
    set vlin_ratio [positive "Vlin ratio" $vlin_ratio]
    if {$vlin_ratio < 1} {
        error "Vlin ratio $vlin_ratio is under 1"
    }
    set result [dict create vsw_v 0.4 gain_db 80 stages 3 limit_ns 60 \
        slope_v_per_ms [expr {2 * acos(-1) * 20e3 / 1e3}] thesis_mhz 3.5]
    foreach vsw {0.4 0.2 0.8} {
        set row [dict create]
        foreach method {sum cascade} {
            foreach reading {taus slow100} {
                set key [format %s_%s_mhz $method [expr {$reading eq "taus" ? "3tau" : "slow100"}]]
                dict set row $key [least_bandwidth -method $method -reading $reading -vsw $vsw]
            }
        }
        if {$vsw == 0.4} {
            set result [dict merge $result $row]
        }
        dict set result at_vsw $vsw $row
    }
    dict set result vlin_ratio $vlin_ratio
    dict set result vlin_source $source
    foreach reading {taus slow100} {
        set key [format twolimit_%s_mhz [expr {$reading eq "taus" ? "3tau" : "slow100"}]]
        dict set result $key [least_bandwidth -method cascade -reading $reading -vsw 0.4 \
            -vlin_ratio $vlin_ratio]
    }
    dict set result flag $::bitsiz::delay::no_latch
    return $result
}

proc ::bitsiz::delay::recompute_table {result} {
    set lines [list [format "least stage bandwidth (MHz) for %s ns of dispersion:\
        %s identical stages, %s dB, a %.2f V/ms ramp (20 kHz, 1 V peak)" \
        [dict get $result limit_ns] [dict get $result stages] [dict get $result gain_db] \
        [dict get $result slope_v_per_ms]]]
    lappend lines [format "%-7s %-34s %12s %14s" "VSW (V)" "stage and method" "3 tau end" \
        "100x slower"]
    dict for {vsw row} [dict get $result at_vsw] {
        lappend lines [format "%-7s %-34s %12.2f %14.2f" $vsw "one limit, per-stage sum" \
            [dict get $row sum_3tau_mhz] [dict get $row sum_slow100_mhz]]
        lappend lines [format "%-7s %-34s %12.2f %14.2f" $vsw "one limit, numerical cascade" \
            [dict get $row cascade_3tau_mhz] [dict get $row cascade_slow100_mhz]]
    }
    lappend lines [format "%-7s %-34s %12.2f %14.2f" [dict get $result vsw_v] \
        [format "two limits, Vlin %.2f VSW/AV" [dict get $result vlin_ratio]] \
        [dict get $result twolimit_3tau_mhz] [dict get $result twolimit_slow100_mhz]]
    lappend lines "thesis, figure 3.11: more than [dict get $result thesis_mhz] MHz a stage"
    if {[dict get $result vlin_source] ne ""} {
        lappend lines "Vlin ratio from [dict get $result vlin_source]"
    }
    lappend lines [dict get $result flag]
    return [join $lines \n]
}

# simulated delays beside the three stage models
proc ::bitsiz::delay::compare {figures} {
    set stage [measured_stage $figures]
    set rows {}
    foreach k {1 2 3 4 5} {
        foreach name [list slope${k}_v_per_us delay${k}_ns] {
            if {![dict exists $figures $name]} {
                error "figures have no $name"
            }
        }
        set slope [expr {[positive slope${k}_v_per_us [dict get $figures slope${k}_v_per_us]] * 1e6}]
        set simulated [expr {[positive delay${k}_ns [dict get $figures delay${k}_ns]] * 1e-9}]
        set row [dict create slope $slope simulated $simulated]
        dict set row closed [closed_form $stage $slope]
        dict set row two [dict get [cascade [list $stage] $slope] delay]
        dict set row one [dict get [cascade [list [one_limit $stage]] $slope] delay]
        lappend rows $row
    }
    return [dict create stage $stage rows $rows]
}

# ratio furthest from 1, either way
proc ::bitsiz::delay::worst_ratio {comparison models} {
    set worst 1.0
    foreach row [dict get $comparison rows] {
        foreach model $models {
            set ratio [expr {[dict get $row $model] / [dict get $row simulated]}]
            if {abs(log($ratio)) > abs(log($worst))} {
                set worst $ratio
            }
        }
    }
    return $worst
}

proc ::bitsiz::delay::compare_table {comparison {title ""}} {
    set stage [dict get $comparison stage]
    set lines {}
    if {$title ne ""} {
        lappend lines $title
    }
    lappend lines [format "AV %.2f, tau %.2f ns, VSW %.1f mV, Vlin %.1f mV" [dict get $stage av] \
        [expr {[dict get $stage tau] * 1e9}] [expr {[dict get $stage vsw] * 1e3}] \
        [expr {[dict get $stage vlin] * 1e3}]]
    lappend lines [format "%11s %9s %17s %17s %17s" "slope V/us" "ngspice" "equation 3.3" \
        "two limits" "one limit"]
    foreach row [dict get $comparison rows] {
        dict with row {}
        lappend lines [format "%11.5g %6.2f ns %8.2f ns %5.2f %8.2f ns %5.2f %8.2f ns %5.2f" \
            [expr {$slope / 1e6}] [expr {$simulated * 1e9}] \
            [expr {$closed * 1e9}] [expr {$closed / $simulated}] \
            [expr {$two * 1e9}] [expr {$two / $simulated}] \
            [expr {$one * 1e9}] [expr {$one / $simulated}]]
    }
    return [join $lines \n]
}

proc ::bitsiz::delay::worst_corner {comparisons models} {
    if {[dict size $comparisons] == 0} {
        error "no corners to compare"
    }
    set worst ""
    set departure -1
    dict for {corner comparison} $comparisons {
        set ratio [worst_ratio $comparison $models]
        if {abs(log($ratio)) > $departure} {
            set departure [expr {abs(log($ratio))}]
            set worst $corner
        }
    }
    return $worst
}
