package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require bitsiz
namespace path ::bitsiz::delay

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc ratio {value expected} {
    expr {$value / $expected}
}

proc fails_naming {script word} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    expr {[string first $word $message] >= 0 ? 1 : $message}
}

# stage 1 of the ZCD at tt, doc/delay_model.rst
set stage1 [stage 16.94 32.9e-9 0.5 0.078]
set slowest 339.3
set fastest 33930.0

# input slope that gives VSW / (a AV tau) = x
proc slope_for {stage x} {
    dict with stage {}
    expr {$vsw / ($x * $av * $tau)}
}

test delay-1.1 {lambert_w0 at known values} -body {
    list [near [lambert_w0 1] 0.5671432904097838 1e-13] \
        [near [lambert_w0 -0.2] -0.2591711018190738 1e-13] \
        [near [lambert_w0 10] 1.7455280027406994 1e-13] [lambert_w0 0]
} -result {1 1 1 0.0}

test delay-1.2 {lambert_w0 at the branch point is -1} -body {
    lambert_w0 [expr {-exp(-1.0)}]
} -result -1.0

test delay-1.3 {lambert_w0 just above the branch point} -body {
    set w [lambert_w0 [expr {-exp(-1.0) + 1e-10}]]
    near [expr {$w * exp($w)}] [expr {-exp(-1.0) + 1e-10}] 1e-15
} -result 1

test delay-1.4 {lambert_w0 just below the branch point fails} -body {
    fails_naming {lambert_w0 [expr {-exp(-1.0) * (1 + 1e-12)}]} "below -1/e"
} -result 1

test delay-1.5 {lambert_w0 of a word fails} -body {
    fails_naming {lambert_w0 abc} "lambert_w0 argument 'abc'"
} -result 1

test delay-2.1 {closed form tends to tau for slow ramps} -body {
    set delay [closed_form $stage1 [slope_for $stage1 100]]
    near [ratio $delay 32.9e-9] 1.0 0.01
} -result 1

test delay-2.2 {closed form meets equation 3.12 for fast ramps} -body {
    set x 1e-3
    set delay [closed_form $stage1 [slope_for $stage1 $x]]
    set integrator [expr {32.9e-9 * (sqrt(2 * $x) - $x)}]
    near [ratio $delay $integrator] 1.0 0.05
} -result 1

test delay-2.3 {closed form at the crossover of the thesis's example} -body {
    # VSW 0.4 V, 5 MHz, AV 10: 1.2566 V/us gives x = 1, where 1 - d = exp(-1 - d)
    set example [stage 10 [expr {1 / (2 * acos(-1) * 5e6)}] 0.4]
    set delay [closed_form $example 1.2566370614e6]
    set d [expr {$delay / [dict get $example tau]}]
    near [expr {1 - $d - exp(-1 - $d)}] 0 1e-9
} -result 1

foreach {number name script word} {
    1 {tau zero} {stage 16.94 0 0.5} tau
    2 {tau negative} {stage 16.94 -1e-9 0.5} tau
    3 {AV zero} {stage 0 32.9e-9 0.5} AV
    4 {AV negative} {stage -3 32.9e-9 0.5} AV
    5 {VSW zero} {stage 16.94 32.9e-9 0} VSW
    6 {VSW negative} {stage 16.94 32.9e-9 -0.5} VSW
    7 {slope zero} {closed_form $stage1 0} slope
    8 {slope negative} {closed_form $stage1 -1e3} slope
    9 {AV a word} {stage high 32.9e-9 0.5} "AV 'high'"
    10 {slope a word} {closed_form $stage1 fast} "slope 'fast'"
    11 {tau missing} {closed_form {av 16.94 vsw 0.5 vlin 0.078} 1e3} "no tau"
    12 {Vlin under VSW/AV} {stage 16.94 32.9e-9 0.5 0.029} "Vlin"
} {
    test delay-2.4.$number "a stage with $name fails naming it" -body {
        fails_naming $script $word
    } -result 1
}

# The closed form's premise is that the input is still inside VSW/AV when the
# output crosses, which holds while td / tau stays under x, down to x of 0.797.
test delay-3.1 {one-limit stage meets the closed form where its premise holds} -body {
    set one [one_limit $stage1]
    lmap x {100 10 3 1 0.8} {
        set slope [slope_for $one $x]
        set closed [closed_form $one $slope]
        list [expr {$closed / 32.9e-9 <= $x}] \
            [near [ratio [dict get [cascade [list $one] $slope] delay] $closed] 1.0 0.01]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1}}

test delay-3.2 {one-limit stage is slower than the closed form where its premise fails} -body {
    set one [one_limit $stage1]
    set slope [slope_for $one 0.01]
    expr {[dict get [cascade [list $one] $slope] delay] > 1.5 * [closed_form $one $slope]}
} -result 1

# finding R10 at 9.8 V/us: 12.14 ns, 22.84 ns and 13.18 ns
test delay-3.3 {stage 1 at 9.8 V/us by the three models} -body {
    set closed [closed_form $stage1 9.8e6]
    set one [dict get [cascade [list [one_limit $stage1]] 9.8e6] delay]
    set two [dict get [cascade [list $stage1] 9.8e6] delay]
    list [near $closed 12.14e-9 0.01e-9] [near $one 22.84e-9 0.02e-9] [near $two 13.18e-9 0.01e-9]
} -result {1 1 1}

test delay-3.4 {step count is the same at the slowest and fastest slope} -body {
    set chain [list $stage1 $stage1 $stage1]
    set slow [dict get [cascade $chain $slowest] steps]
    set fast [dict get [cascade $chain $fastest] steps]
    list [expr {$slow == $fast}] [expr {$slow < 2000}]
} -result {1 1}

test delay-3.5 {start from the tracking solution agrees with a start long before} -body {
    set chain [list $stage1 $stage1 $stage1]
    set saved $::bitsiz::delay::settings
    set results {}
    foreach slope {2e4 1.2e5 4e5} {
        set short [dict get [cascade $chain $slope] delay]
        dict set ::bitsiz::delay::settings lead_taus 400
        set long [dict get [cascade $chain $slope] delay]
        set ::bitsiz::delay::settings $saved
        lappend results [near $short $long 0.01e-9]
    }
    set results
} -cleanup {
    set ::bitsiz::delay::settings $saved
} -result {1 1 1}

test delay-3.6 {ten times more steps moves the chain delay by under 0.1 %} -body {
    set chain [list $stage1 $stage1 $stage1]
    set saved $::bitsiz::delay::settings
    set coarse [dict get [cascade $chain $fastest] delay]
    dict set ::bitsiz::delay::settings steps_per_tau 500
    set fine [dict get [cascade $chain $fastest] delay]
    near [ratio $coarse $fine] 1.0 0.001
} -cleanup {
    set ::bitsiz::delay::settings $saved
} -result 1

test delay-3.7 {a chain of no stages fails} -body {
    fails_naming {cascade {} 1e3} "at least one stage"
} -result 1

test delay-3.8 {cascade stage delays add up to the chain delay} -body {
    set result [cascade [list $stage1 $stage1 $stage1] $fastest]
    near [::tcl::mathop::+ {*}[dict get $result stages]] [dict get $result delay] 1e-15
} -result 1

test delay-4.1 {per-stage sum of one stage is the closed form} -body {
    expr {[dict get [stage_sum [list $stage1] 1e5] delay] == [closed_form $stage1 1e5]}
} -result 1

test delay-4.2 {per-stage sum feeds each stage the slope times the gains before it} -body {
    set low [stage 4 20e-9 0.5]
    set high [stage 30 50e-9 0.5]
    set forward [stage_sum [list $low $high] 1e4]
    set backward [stage_sum [list $high $low] 1e4]
    list [expr {[lindex [dict get $forward stages] 1] == [closed_form $high 4e4]}] \
        [expr {[lindex [dict get $backward stages] 1] == [closed_form $low 3e5]}]
} -result {1 1}

test delay-5.1 {dispersion of unequal delays in ascending order} -body {
    dispersion {10 20 35}
} -result 25.0

test delay-5.2 {dispersion of unequal delays in descending order} -body {
    dispersion {35 20 10}
} -result 25.0

test delay-5.3 {dispersion with the greatest in the middle} -body {
    dispersion {20 35 10 12}
} -result 25.0

test delay-5.4 {dispersion of one delay is zero} -body {
    dispersion {42}
} -result 0.0

test delay-5.5 {dispersion of no delays fails} -body {
    fails_naming {dispersion {}} "empty"
} -result 1

test delay-5.6 {dispersion with a word among the delays fails} -body {
    fails_naming {dispersion {10 late 30}} "delay 'late'"
} -result 1

test delay-6.1 {five slopes over the request's range, ends included} -body {
    set slopes [log_slopes 339.3 33930]
    list [llength $slopes] [lindex $slopes 0] [lindex $slopes end] \
        [near [expr {[lindex $slopes 1] / [lindex $slopes 0]}] [expr {100 ** 0.25}] 1e-12] \
        [near [expr {[lindex $slopes 4] / [lindex $slopes 3]}] [expr {100 ** 0.25}] 1e-12]
} -result {5 339.3 33930.0 1 1}

test delay-6.2 {equal slope ends fail} -body {
    fails_naming {log_slopes 33930 33930} "not below"
} -result 1

test delay-6.3 {slope ends in the wrong order fail} -body {
    fails_naming {log_slopes 33930 339.3} "not below"
} -result 1

test delay-6.4 {one slope fails} -body {
    fails_naming {log_slopes 339.3 33930 1} "count"
} -result 1

test delay-7.1 {chain results say when the latch term is missing} -body {
    list [dict get [cascade [list $stage1] 1e5] flag] [dict get [stage_sum [list $stage1] 1e5] flag] \
        [dict get [cascade [list $stage1] 1e5] latch]
} -result {{latch term zero: no latch fit exists} {latch term zero: no latch fit exists} 0.0}

proc flat_latch {delay slope} {
    return $delay
}

test delay-7.2 {a latch term adds to the chain delay and clears the flag} -body {
    set without [dict get [cascade [list $stage1] 1e5] delay]
    set with [cascade [list $stage1] 1e5 {flat_latch 7e-9}]
    list [near [expr {[dict get $with delay] - $without}] 7e-9 1e-18] [dict get $with flag]
} -result {1 {}}

test delay-7.3 {a negative latch delay fails} -body {
    fails_naming {cascade [list $stage1] 1e5 {flat_latch -1e-9}} "negative"
} -result 1

test delay-7.4 {chain dispersion over the request's slopes} -body {
    set result [chain_dispersion cascade [list $stage1 $stage1 $stage1] [log_slopes $slowest $fastest]]
    set delays [dict get $result delays]
    list [llength $delays] [expr {[dict get $result dispersion] == [dispersion $delays]}] \
        [dict get $result flag]
} -result {5 1 {latch term zero: no latch fit exists}}

test delay-7.5 {an unknown chain method fails} -body {
    fails_naming {chain_dispersion exact [list $stage1] {1e3 1e4}} "method 'exact'"
} -result 1

set figure311 {method sum reading taus gain_db 80 count 3 vsw 0.4 vlin_ratio 1.0 slope 125663.706}

test delay-8.1 {least bandwidth by the per-stage sum sits just inside the limit} -body {
    set least [least_bandwidth -method sum -reading taus]
    list $least [expr {[identical_dispersion $figure311 [expr {$least * 1e6}]] <= 60e-9}] \
        [expr {[identical_dispersion $figure311 [expr {($least - 0.01) * 1e6}]] > 60e-9}]
} -result {3.79 1 1}

test delay-8.2 {least bandwidth by the cascade against a 100 times slower ramp} -body {
    set least [least_bandwidth -method cascade -reading slow100]
    set options [dict replace $figure311 method cascade reading slow100]
    list [expr {[identical_dispersion $options [expr {$least * 1e6}]] <= 60e-9}] \
        [expr {[identical_dispersion $options [expr {($least - 0.01) * 1e6}]] > 60e-9}]
} -result {1 1}

# the same point solved apart from Lambert's W: 1 - d = exp(-x - d) by fixed point
test delay-8.3 {per-stage sum dispersion at 3.79 MHz against a second solution} -body {
    set tau [expr {1 / (2 * acos(-1) * 3.79e6)}]
    set av [expr {10 ** (80 / 60.0)}]
    set slope 125663.706
    set total 0.0
    foreach k {0 1 2} {
        set x [expr {0.4 / ($slope * $av ** $k * $av * $tau)}]
        set d 0.5
        for {set i 0} {$i < 200} {incr i} {
            set d [expr {1 - exp(-$x - $d)}]
        }
        set total [expr {$total + $d}]
    }
    set second [expr {(3 - $total) * $tau}]
    near [identical_dispersion $figure311 3.79e6] $second 1e-12
} -result 1

test delay-8.4 {an unknown slow-end reading fails} -body {
    fails_naming {least_bandwidth -reading 5tau} "reading '5tau'"
} -result 1

test delay-8.5 {a bracket whose top is over the limit fails} -body {
    fails_naming {least_bandwidth -high 1e6} "still over the limit"
} -result 1

test delay-8.6 {a bracket whose bottom is within the limit fails} -body {
    fails_naming {least_bandwidth -low 10e6} "already within the limit"
} -result 1

test delay-8.7 {a Vlin ratio under 1 fails} -body {
    list [fails_naming {recompute 0.9} "under 1"] [fails_naming {recompute wide} "Vlin ratio 'wide'"]
} -result {1 1}

# comparisons built from rows alone, as compare returns them
proc comparison {ratios} {
    set rows {}
    foreach ratio $ratios {
        lappend rows [dict create slope 1e6 simulated 10e-9 closed [expr {10e-9 * $ratio}] \
            two 10e-9 one 20e-9]
    }
    dict create stage {} rows $rows
}

test delay-9.1 {worst ratio picks the greatest departure in both orders} -body {
    lmap ratios {{1.1 0.5 1.8} {1.8 0.5 1.1} {1.8 0.6 1.1}} {
        format %.3f [worst_ratio [comparison $ratios] closed]
    }
} -result {0.500 0.500 1.800}

test delay-9.2 {worst ratio reads only the models named} -body {
    lmap model {closed one} {format %.3f [worst_ratio [comparison {1.1 0.9}] $model]}
} -result {0.900 2.000}

test delay-9.3 {worst corner picks the furthest departure in both orders} -body {
    set mild [comparison {1.05 0.97}]
    set bad [comparison {1.02 0.8}]
    list [worst_corner [dict create tt $mild slow_hot $bad] closed] \
        [worst_corner [dict create slow_hot $bad tt $mild] closed]
} -result {slow_hot slow_hot}

test delay-9.4 {worst corner of no corners fails} -body {
    fails_naming {worst_corner {} closed} "no corners"
} -result 1

test delay-9.5 {compare without a delay fails naming it} -body {
    set figures {gain_db 24.58 bw_mhz 5.0 vsw_mv 521.6 vlin_mv 81.0
        slope1_v_per_us 0.0003393 delay1_ns 32.6 slope2_v_per_us 0.0044 delay2_ns 32.6
        slope3_v_per_us 0.0576 delay3_ns 33.2 slope4_v_per_us 0.75 delay4_ns 27.9
        slope5_v_per_us 9.79}
    fails_naming {compare $figures} "no delay5_ns"
} -result 1

test delay-9.6 {compare with a garbled bandwidth fails naming it} -body {
    fails_naming {measured_stage {gain_db 24.58 bw_mhz 5,0 vsw_mv 521.6 vlin_mv 81.0}} "bw_mhz '5,0'"
} -result 1

cleanupTests
