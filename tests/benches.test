package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
lappend auto_path [file join $root lib]
package require bitsiz
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bitsiz-benches-[pid]]
file delete -force $scratch
file mkdir $scratch

# a bench laid out as signoff lays it out, at tt, in its own folder, with
# each netlist of cells
proc run_bench {bench cells parameters} {
    global scratch
    set deck [::bitsiz::ngspice::deck [::bitsiz::ngspice::bench $bench] -params $parameters \
        -include $cells]
    set result [::bitsiz::ngspice::run [file join $scratch $bench-[incr ::run_count]] $deck]
    return [list [dict get $result status] [dict get $result figures] [dict get $result output]]
}

proc figure {result name} {
    lassign $result status figures output
    if {![dict exists $figures $name]} {
        error "no figure $name in:\n$output"
    }
    return [dict get $figures $name]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set standin [file join $cases standin_stage.spice]
set linear {standin_gm 10u standin_rout 1.5meg standin_cself 20f standin_offset 0 standin_tail 0.123}

# one pole of 1.5 Mohm on 20 fF plus the bench's 5 fF: 4.244 MHz; gain 15, or 23.52 dB
test benches-1.1 {stage_ac reads gain and bandwidth of a known pole} -body {
    set result [run_bench stage_ac $standin $linear]
    list [near [figure $result gain_db] 23.522 0.01] [near [figure $result bw_mhz] 4.2441 0.01] \
        [near [figure $result tail_vds_mv] 123 0.01]
} -result {1 1 1}

test benches-1.2 {stage_ac bandwidth moves with the load, not the gain} -body {
    set result [run_bench stage_ac $standin [dict replace $linear standin_cself 45f]]
    list [near [figure $result gain_db] 23.522 0.01] [near [figure $result bw_mhz] 2.1221 0.01]
} -result {1 1}

test benches-1.3 {stage_ac without the cell fails} -body {
    set result [run_bench stage_ac "" {}]
    dict exists [lindex $result 1] bw_mhz
} -result 0

# the sense of vos_mv is the differential input that balances the outputs
test benches-2.1 {stage_offset finds a positive offset} -body {
    set result [run_bench stage_offset $standin [dict replace $linear standin_offset 3.21m]]
    near [figure $result vos_mv] 3.21 0.01
} -result 1

test benches-2.2 {stage_offset finds a negative offset} -body {
    set result [run_bench stage_offset $standin [dict replace $linear standin_offset -4.56m]]
    near [figure $result vos_mv] -4.56 0.01
} -result 1

test benches-2.3 {stage_offset resolves 10 uV} -body {
    set one [figure [run_bench stage_offset $standin [dict replace $linear standin_offset 1.000m]] vos_mv]
    set two [figure [run_bench stage_offset $standin [dict replace $linear standin_offset 1.012m]] vos_mv]
    near [expr {$two - $one}] 0.012 0.002
} -result 1

test benches-2.4 {stage_offset beyond its sweep prints no figure} -body {
    set result [run_bench stage_offset $standin [dict replace $linear standin_offset 60m]]
    dict exists [lindex $result 1] vos_mv
} -result 0

set saturating [file join $cases standin_saturating.spice]
set clamped {standin_gm 16u standin_isat 1.2u standin_rout 1meg standin_vsw 0.4}

# at the sweep's ends (0.3 V) the current reaches tanh(4) of standin_isat
test benches-3.1 {stage_transfer reads clamp, current range and gain of a saturating stand-in} -body {
    set result [run_bench stage_transfer $saturating $clamped]
    set isat [expr {1200 * tanh(4)}]
    list [near [figure $result vsw_mv] 400 2] [near [figure $result av_dc] 16 0.08] \
        [near [figure $result isat_na] $isat 6] [near [figure $result gm_us] 16 0.08] \
        [near [figure $result vlin_mv] [expr {$isat / 16}] 0.4]
} -result {1 1 1 1 1}

test benches-3.2 {stage_transfer without the cell prints no figure} -body {
    set result [run_bench stage_transfer "" {}]
    lmap name {vsw_mv av_dc isat_na gm_us vlin_mv} {dict exists [lindex $result 1] $name}
} -result {0 0 0 0 0}

test benches-3.3 {stage_delay without the cell prints no delay} -body {
    set result [run_bench stage_delay "" {}]
    lmap n {1 2 3 4 5} {dict exists [lindex $result 1] delay${n}_ns}
} -result {0 0 0 0 0}

# A first-order stage starts at rest at -vstart and is ramped at slope from time zero. Its output
# crosses once the ramp, less the stage's lag, has risen by rise. The delay is from the input's crossing.
proc ramp_delay {slope tau vstart rise} {
    set low 0.0
    set high [expr {($rise / $slope + $tau) * 2}]
    for {set i 0} {$i < 100} {incr i} {
        set time [expr {($low + $high) / 2}]
        if {$slope * ($time - $tau * (1 - exp(-$time / $tau))) < $rise} {
            set low $time
        } else {
            set high $time
        }
    }
    expr {($time - $vstart / $slope) * 1e9}
}

# the linear stand-in with OUTP and OUTN exchanged at its ports
proc swapped_standin {} {
    global standin scratch
    set channel [open $standin r]
    set text [read $channel]
    close $channel
    set path [file join $scratch standin_swapped.spice]
    set channel [open $path w]
    puts -nonewline $channel [string map {"INP INN OUTP OUTN" "INP INN OUTN OUTP"} $text]
    close $channel
    return $path
}

# 1.5 Mohm on 20 fF plus the bench's 5 fF, tau of 37.5 ns; the deck's vstart is 0.15 V
test benches-4.1 {stage_delay slopes and delays of a known pole} -body {
    set result [run_bench stage_delay $standin $linear]
    set slowest [expr {[figure $result slope1_v_per_us] * 1e6}]
    set fastest [expr {[figure $result slope5_v_per_us] * 1e6}]
    list [near $slowest 339.3 0.01] [near $fastest 9.7855e6 1e3] \
        [near [figure $result delay1_ns] [ramp_delay $slowest 37.5e-9 0.15 0.15] 0.375] \
        [near [figure $result delay5_ns] [ramp_delay $fastest 37.5e-9 0.15 0.15] 0.25]
} -result {1 1 1 1}

# 20 mV of offset puts the crossing 59 us late at the slowest slope, past the run's end
test benches-4.2 {stage_delay prints no delay where the output never crosses} -body {
    set result [run_bench stage_delay $standin [dict replace $linear standin_offset 20m]]
    set fastest [expr {[figure $result slope5_v_per_us] * 1e6}]
    list [dict exists [lindex $result 1] delay1_ns] [dict exists [lindex $result 1] delay2_ns] \
        [near [figure $result delay5_ns] [ramp_delay $fastest 37.5e-9 0.15 0.17] 0.3]
} -result {0 0 1}

test benches-4.3 {stage_delay prints no delay for outputs of the wrong sense} -body {
    set result [run_bench stage_delay [swapped_standin] $linear]
    set found [dict exists [lindex $result 1] slope5_v_per_us]
    foreach n {1 2 3 4 5} {
        lappend found [dict exists [lindex $result 1] delay${n}_ns]
    }
    set found
} -result {1 0 0 0 0 0}

set latch [file join $cases standin_latch.spice]
set deciding {standin_trip 0 standin_r 2meg standin_obeys 1 standin_track 100n
    standin_fired 40n standin_peak 0}
set both [list $saturating $latch]
set chain [dict merge $clamped $deciding]

# Stage slopes from the saturating stand-in: its gain of 16 cubed for the slow end. For the fast
# end each side is driven with 0.6 uA tanh(2) into 1 Mohm on 5 fF and starts at the -0.2 V clamp,
# so it passes -0.12 and +0.12 V, 20 and 80 % of the swing, tau ln(0.778/0.698) and
# tau ln(0.778/0.458) after the step: 0.48 V in 2.107 ns.
test benches-5.1 {latch_fire takes its slopes from the stage's gain and slew} -body {
    set result [run_bench latch_fire $both $chain]
    set fast [expr {0.48 / (5e-9 * log((0.6 * tanh(2) + 0.2) / (0.6 * tanh(2) - 0.12)) \
        - 5e-9 * log((0.6 * tanh(2) + 0.2) / (0.6 * tanh(2) + 0.12))) / 1e6}]
    list [near [figure $result slope1_v_per_us] [expr {339.3 * 16 ** 3 / 1e6}] 0.01] \
        [near [figure $result slope2_v_per_us] $fast [expr {0.05 * $fast}]] \
        [near [figure $result chain_gain_db] [expr {60 * log10(16)}] 0.05]
} -result {1 1 1}

# 2 Mohm on the bench's 5 fF: OUT reaches half supply 10 ns ln 2 after the decision
test benches-5.2 {latch_fire times a known decision at both ends} -body {
    set result [run_bench latch_fire $both $chain]
    list [near [figure $result delay1_ns] 6.931 0.3] [near [figure $result delay2_ns] 6.931 0.3] \
        [expr {[figure $result early1_frac] < 0.1}] [expr {[figure $result end1_frac] > 0.9}] \
        [expr {[figure $result early2_frac] < 0.1}] [expr {[figure $result end2_frac] > 0.9}]
} -result {1 1 1 1 1 1}

# 100 mV early is 0.44 ns ahead at the fast end, so OUT needs the short 0.5 ns time constant to show it
test benches-5.3 {latch_fire: a latch that fires 100 mV before the crossing fails the early rows} -body {
    set result [run_bench latch_fire $both [dict replace $chain standin_trip -100m standin_r 100k]]
    list [expr {[figure $result early1_frac] > 0.9}] [expr {[figure $result early2_frac] > 0.1}]
} -result {1 1}

# listed in tests/misses: the early rows read OUT, and OUT from a 10 ns output is still low at the
# crossing when the decision came 0.22 ns before it
test benches-5.6 {latch_fire: a latch that decides 50 mV early at the fast end fails an early row} -body {
    set result [run_bench latch_fire $both [dict replace $chain standin_trip -50m]]
    expr {[figure $result early2_frac] > 0.1}
} -result 1

test benches-5.4 {latch_fire: a latch that never fires fails the end rows and prints no delay} -body {
    set result [run_bench latch_fire $both [dict replace $chain standin_trip 10]]
    list [expr {[figure $result end1_frac] < 0.1}] [expr {[figure $result end2_frac] < 0.1}] \
        [dict exists [lindex $result 1] delay1_ns] [dict exists [lindex $result 1] delay2_ns]
} -result {1 1 0 0}

test benches-5.5 {latch_fire without the latch prints no decision} -body {
    set result [run_bench latch_fire [list $saturating] $clamped]
    lmap name {early1_frac end1_frac delay1_ns} {dict exists [lindex $result 1] $name}
} -result {0 0 0}

test benches-6.1 {latch_reset reads a latch that obeys reset} -body {
    set result [run_bench latch_reset [list $latch] $deciding]
    list [expr {[figure $result out_reset_frac] < 0.01}] [expr {[figure $result out_release_frac] > 0.99}] \
        [near [figure $result idd_reset_na] 100 0.5] [near [figure $result release_ns] 6.931 0.3]
} -result {1 1 1 1}

test benches-6.2 {latch_reset: a latch that ignores RST fails the reset row} -body {
    set result [run_bench latch_reset [list $latch] [dict replace $deciding standin_obeys 0]]
    expr {[figure $result out_reset_frac] > 0.9}
} -result 1

test benches-6.3 {latch_reset without the latch prints no figure} -body {
    set result [run_bench latch_reset {} {}]
    lmap name {out_reset_frac out_release_frac idd_reset_na} {dict exists [lindex $result 1] $name}
} -result {0 0 0}

# the stand-in trips 5 mV above the crossing, so it is low held at the crossing and fires at +10 mV
set tripping [dict replace $deciding standin_trip 5m]

test benches-7.1 {latch_current: tracking the largest} -body {
    set result [run_bench latch_current [list $latch] $tripping]
    list [near [figure $result idd_track_na] 100 0.5] [near [figure $result idd_fired_na] 40 0.5] \
        [near [figure $result idd_ua] 0.1 0.0005]
} -result {1 1 1}

test benches-7.2 {latch_current: fired the largest} -body {
    set result [run_bench latch_current [list $latch] [dict replace $tripping standin_fired 130n]]
    near [figure $result idd_ua] 0.13 0.0005
} -result 1

test benches-7.3 {latch_current: the crossing the largest} -body {
    set result [run_bench latch_current [list $latch] [dict replace $tripping standin_peak 70n]]
    list [near [figure $result idd_trip_na] 170 0.5] [near [figure $result idd_ua] 0.17 0.0005]
} -result {1 1}

test benches-7.4 {latch_current prints no idd_ua where the latch fires while tracking} -body {
    set result [run_bench latch_current [list $latch] [dict replace $tripping standin_trip -50m]]
    list [dict exists [lindex $result 1] idd_track_na] [dict exists [lindex $result 1] idd_ua]
} -result {1 0}

test benches-7.5 {latch_current prints no idd_ua where the latch never fires} -body {
    set result [run_bench latch_current [list $latch] [dict replace $tripping standin_trip 10]]
    dict exists [lindex $result 1] idd_ua
} -result 0

set dac [file join $cases standin_bias.spice]
set binary {standin_unit 10n standin_leak 0 standin_bits 0 standin_w0 1 standin_w1 2 standin_w2 4
    standin_w3 8 standin_w4 16 standin_w5 32}

proc codes_printed {result} {
    set count 0
    for {set code 0} {$code < 64} {incr code} {
        incr count [dict exists [lindex $result 1] code${code}_na]
    }
    return $count
}

test benches-8.1 {bias_code reads a binary-weighted DAC} -body {
    set result [run_bench bias_code [list $dac] $binary]
    list [codes_printed $result] [near [figure $result code37_na] 370 0.01] \
        [near [figure $result lsb_na] 10 0.001] [near [figure $result step_min_lsb] 1 0.001] \
        [near [figure $result carry_lsb] 1 0.001] [near [figure $result top_na] 630 0.01] \
        [near [figure $result idd_top_na] 730 0.1] [near [figure $result zero_lsb] 0 0.001]
} -result {64 1 1 1 1 1 1 1}

# 2 nA out of each of the six bit pins at code 0, into the bench's bit sources, and none into the diode
test benches-8.9 {bias_code reads what the cell returns to the bit lines at code 0} -body {
    set result [run_bench bias_code [list $dac] [dict replace $binary standin_bits 2n]]
    list [near [figure $result bits_zero_na] 12 0.001] [near [figure $result idd_zero_na] 112 0.01] \
        [near [figure $result zero_na] 0 0.001] [near [figure $result idd_top_na] 730 0.01]
} -result {1 1 1 1}

# an MSB of 30.5 units makes the major carry a step down of 0.5 units, in an LSB of 61.5/63 units
test benches-8.2 {bias_code: a non-monotonic DAC fails the step row at the major carry} -body {
    set result [run_bench bias_code [list $dac] [dict replace $binary standin_w5 30.5]]
    list [near [figure $result step_min_lsb] [expr {-0.5 * 63 / 61.5}] 0.001] \
        [expr {int([figure $result step_min_code])}] [expr {[figure $result step_min_lsb] < 0.5}]
} -result {1 31 1}

# B0 that switches nothing leaves every odd code equal to the even one below it
test benches-8.3 {bias_code: a missing code fails the step row} -body {
    set result [run_bench bias_code [list $dac] [dict replace $binary standin_w0 0]]
    list [near [figure $result step_min_lsb] 0 0.001] [expr {int([figure $result step_min_code]) % 2}]
} -result {1 0}

# an LSB weight w0 with w0 / ((62 + w0) / 63) of 0.45 and 0.55 LSB, the step from every even code;
# every other step stays above 1.5
test benches-8.4 {bias_code: the least step just under and just over half an LSB, from even codes} -body {
    set under [run_bench bias_code [list $dac] [dict replace $binary standin_w0 [expr {0.45 * 62 / 62.55}]]]
    set over [run_bench bias_code [list $dac] [dict replace $binary standin_w0 [expr {0.55 * 62 / 62.45}]]]
    list [near [figure $under step_min_lsb] 0.45 0.001] [near [figure $over step_min_lsb] 0.55 0.001] \
        [expr {int([figure $under step_min_code]) % 2}] [expr {int([figure $over step_min_code]) % 2}]
} -result {1 1 0 0}

# an MSB weight w5 with (w5 - 31) / ((31 + w5) / 63) of 0.45 and 0.55 LSB: the least step at the top
test benches-8.5 {bias_code: the least step just under and just over half an LSB, at the major carry} -body {
    set under [run_bench bias_code [list $dac] [dict replace $binary standin_w5 [expr {31 * 63.45 / 62.55}]]]
    set over [run_bench bias_code [list $dac] [dict replace $binary standin_w5 [expr {31 * 63.55 / 62.45}]]]
    list [near [figure $under step_min_lsb] 0.45 0.001] [near [figure $over step_min_lsb] 0.55 0.001] \
        [expr {int([figure $under step_min_code])}] [expr {int([figure $over step_min_code])}] \
        [near [figure $under carry_lsb] 0.45 0.001]
} -result {1 1 31 31 1}

# leakage adds to every code and leaves the mean step alone
test benches-8.6 {bias_code: code 0 current just under and just over half an LSB} -body {
    set under [run_bench bias_code [list $dac] [dict replace $binary standin_leak 4.5n]]
    set over [run_bench bias_code [list $dac] [dict replace $binary standin_leak 5.5n]]
    list [near [figure $under zero_lsb] 0.45 0.001] [near [figure $over zero_lsb] 0.55 0.001] \
        [near [figure $over zero_na] 5.5 0.001] [near [figure $over step_min_lsb] 1 0.001]
} -result {1 1 1 1}

test benches-8.7 {bias_code without the cell prints no figure} -body {
    set result [run_bench bias_code {} {}]
    list [codes_printed $result] [dict exists [lindex $result 1] step_min_lsb] \
        [dict exists [lindex $result 1] zero_lsb]
} -result {0 0 0}

# an output that stays at 700 nA whatever the code leaves no rising range to measure steps in
test benches-8.8 {bias_code prints no step or zero figure where the top code is not above code 0} -body {
    set result [run_bench bias_code [list $dac] [dict replace $binary standin_leak 700n \
        standin_w0 0 standin_w1 0 standin_w2 0 standin_w3 0 standin_w4 0 standin_w5 0]]
    list [codes_printed $result] [dict exists [lindex $result 1] step_min_lsb] \
        [dict exists [lindex $result 1] zero_lsb]
} -result {64 0 0}

# The low-code benches run the cells on the drawn DAC. The DAC's stand-in puts
# 100 nA a unit into 100 kOhm, so BIAS reads 10 mV a unit: 0.63 V at the top code.
set units [dict replace $binary standin_unit 100n]
set biased [file join $cases standin_stage_biased.spice]
set following [dict merge $units {standin_gm 10u standin_rout 1.5meg standin_cself 20f standin_top 0.63
    standin_rise 0.2}]

test benches-10.1 {low_code_stage reads no change from a stage that ignores its bias} -body {
    set result [run_bench low_code_stage [list $dac $standin] [dict merge $units $linear {code 1}]]
    list [near [figure $result gain_change_db] 0 0.001] [near [figure $result cm_shift_mv] 0 0.001] \
        [near [figure $result gain_top_db] 23.52 0.01]
} -result {1 1 1}

# gm follows BIAS: code 1 against 63 is 20 log10(1/63) and 62/63 of the 0.2 V rise, code 4 the same with 4
test benches-10.2 {low_code_stage reads the gain and common mode of a stage that follows its bias} -body {
    set one [run_bench low_code_stage [list $dac $biased] [dict merge $following {code 1}]]
    set four [run_bench low_code_stage [list $dac $biased] [dict merge $following {code 4}]]
    list [near [figure $one gain_change_db] [expr {20 * log10(1 / 63.0)}] 0.01] \
        [near [figure $one cm_shift_mv] [expr {200 * 62 / 63.0}] 0.01] \
        [near [figure $four gain_change_db] [expr {20 * log10(4 / 63.0)}] 0.01] \
        [near [figure $four cm_shift_mv] [expr {200 * 59 / 63.0}] 0.01]
} -result {1 1 1 1}

test benches-10.3 {low_code_stage without the stage prints no figure} -body {
    set result [run_bench low_code_stage [list $dac] [dict merge $units {code 1}]]
    lmap name {gain_change_db cm_shift_mv} {dict exists [lindex $result 1] $name}
} -result {0 0}

set starved [file join $cases standin_latch_starved.spice]
set holding [dict merge $units {standin_trip 0 standin_r 100k standin_obeys 1 standin_track 100n
    standin_fired 40n standin_peak 0 standin_starved 0}]

# INP passes INN halfway up the 0.1 us step at 503 us and OUT follows through 100 kOhm on about
# 7 fF; the bench's 500 ns step cap leaves about 10 ns of play in the reading
test benches-11.1 {low_code_latch reads a latch that holds and then fires} -body {
    set result [run_bench low_code_latch [list $dac $latch] [dict merge $holding {code 1}]]
    list [expr {[figure $result early_frac] < 0.01}] [expr {[figure $result fire_frac] > 0.99}] \
        [near [figure $result fire_us] 0.05 0.01]
} -result {1 1 1}

test benches-11.2 {low_code_latch: a latch that fires 100 mV early fails the early row} -body {
    set result [run_bench low_code_latch [list $dac $latch] [dict merge $holding {code 1 standin_trip -100m}]]
    list [expr {[figure $result early_frac] > 0.9}] [dict exists [lindex $result 1] fire_us]
} -result {1 0}

test benches-11.3 {low_code_latch: a latch that never fires fails the fire row} -body {
    set result [run_bench low_code_latch [list $dac $latch] [dict merge $holding {code 1 standin_trip 10}]]
    list [expr {[figure $result fire_frac] < 0.1}] [dict exists [lindex $result 1] fire_us]
} -result {1 0}

# a line under 25 mV, 2.5 units, starves the stand-in: codes 1 and 2 fire early, 3 and 4 hold,
# and the top code holds before the step
test benches-11.4 {low_code_latch sets the code on the DAC's bits} -body {
    lmap code {1 2 3 4} {
        set result [run_bench low_code_latch [list $dac $starved] [dict merge $holding \
            [list code $code standin_starved 25m]]]
        expr {[figure $result early_frac] > 0.9}
    }
} -result {1 1 0 0}

test benches-11.5 {low_code_latch without the latch prints no figure} -body {
    set result [run_bench low_code_latch [list $dac] [dict merge $units {code 1}]]
    lmap name {early_frac fire_frac} {dict exists [lindex $result 1] $name}
} -result {0 0}

# The overdrive bench steps the input 10 ns after the start and reads the
# output common mode's swing over the last 5 us of 20. The stand-in's gain is
# 1 with a pole near 60 MHz, so a 1 MHz ring reaches the outputs whole.
set ringing [file join $cases standin_stage_ringing.spice]
set ring {standin_gm 10u standin_rout 100k standin_cself 20f standin_onset 0.02 standin_ring 0
    standin_ring_f 1meg standin_ring_stop 1 standin_dring 0}

test benches-12.1 {overdrive reads no swing from a still stage, and its outputs in the input's sense} -body {
    set result [run_bench overdrive [list $dac $ringing] [dict merge $units $ring {overdrive 0.05}]]
    list [expr {[figure $result swing_mv] < 0.001}] [near [figure $result outp_v] 0.675 0.0005] \
        [near [figure $result outn_v] 0.625 0.0005]
} -result {1 1 1}

# 0.6 and 0.45 mV peak put the peak-to-peak swing just past and just under the 1 mV row
test benches-12.2 {overdrive reads a common-mode ring just past and just under 1 mV peak to peak} -body {
    set past [run_bench overdrive [list $dac $ringing] [dict merge $units $ring {overdrive 0.05 standin_ring 0.6m}]]
    set under [run_bench overdrive [list $dac $ringing] [dict merge $units $ring {overdrive 0.05 standin_ring 0.45m}]]
    list [near [figure $past swing_mv] 1.2 0.02] [near [figure $under swing_mv] 0.9 0.02]
} -result {1 1}

test benches-12.3 {overdrive reads only the last 5 us} -body {
    set early [run_bench overdrive [list $dac $ringing] [dict merge $units $ring \
        {overdrive 0.05 standin_ring 10m standin_ring_stop 14u}]]
    set late [run_bench overdrive [list $dac $ringing] [dict merge $units $ring \
        {overdrive 0.05 standin_ring 10m standin_ring_stop 19u}]]
    list [expr {[figure $early swing_mv] < 0.001}] [near [figure $late swing_mv] 20 0.5]
} -result {1 1}

test benches-12.4 {overdrive reads no swing from outputs that ring against each other} -body {
    set result [run_bench overdrive [list $dac $ringing] [dict merge $units $ring {overdrive 0.05 standin_dring 50m}]]
    expr {[figure $result swing_mv] < 0.001}
} -result 1

# a stand-in that rings only past 0.1 V of input difference
test benches-12.5 {overdrive sets the held difference in both senses} -body {
    lmap od {0.05 0.3 -0.3} {
        set result [run_bench overdrive [list $dac $ringing] [dict merge $units $ring \
            [list overdrive $od standin_onset 0.1 standin_ring 1m]]]
        near [figure $result swing_mv] 2 0.05
    }
} -result {0 1 1}

test benches-12.6 {overdrive without the stage prints no figure} -body {
    set result [run_bench overdrive [list $dac] [dict merge $units {overdrive 0.05}]]
    dict exists [lindex $result 1] swing_mv
} -result 0

# The stage and latch benches stand an ideal source and one diode in for the
# bias DAC at its top code, so they must follow the DAC as drawn.
proc text_of {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc bench_bias {path} {
    set found [dict create]
    foreach line [split [text_of $path] \n] {
        if {[string match "Iref vdd bias *" $line]} {
            if {![regexp {^Iref vdd bias ([0-9.]+)n$} $line - value]} {
                error "$path: cannot read '$line'"
            }
            dict set found reference_na $value
        } elseif {[string match "Xdiode *" $line]} {
            if {![regexp {^Xdiode bias bias 0 0 sky130_fd_pr__(\S+) L=(\S+) W=(\S+) nf=1 mult=(\d+) m=(\d+)$} \
                    $line - model l w mult m] || $mult != $m} {
                error "$path: cannot read '$line'"
            }
            dict set found diode [dict create model $model w_um $w l_um $l fingers $m]
        }
    }
    foreach key {reference_na diode} {
        if {![dict exists $found $key]} {
            error "$path: no $key"
        }
    }
    return $found
}

proc drawn_bias {} {
    set request [::bitsiz::spec::read [file join $::root specs zcd.tcl]]
    set dac [dict get [::bitsiz::cells::designed_sizes] zcd_bias]
    set units 0
    foreach k {0 1 2 3 4 5} {
        incr units [dict get $dac branch$k fingers]
    }
    set top [expr {$units * [dict get $request bias iref_na] / double([dict get $dac reference fingers])}]
    dict create reference_na $top diode [dict get $dac diode]
}

test benches-9.1 {every bench's bias line is the DAC's top code into one diode as drawn} -body {
    set drawn [drawn_bias]
    set wrong {}
    set read {}
    foreach deck [lsort [glob [file join $root benches *.sp]]] {
        if {[string first "\nIref vdd bias " [text_of $deck]] < 0} {
            continue
        }
        lappend read [file rootname [file tail $deck]]
        set bench [bench_bias $deck]
        if {abs([dict get $bench reference_na] - [dict get $drawn reference_na]) > 1e-9
                || [dict get $bench diode] ne [dict get $drawn diode]} {
            lappend wrong [file tail $deck]
        }
    }
    list $read $wrong [dict get $drawn reference_na] [expr {abs($::bitsiz::zcd::bench_reference * 1e9 - 252) < 1e-6}]
} -result {{latch_current latch_fire latch_input latch_reset stage_ac stage_delay stage_offset stage_op stage_transfer} {} 252.0 1}

test benches-9.2 {the bias line of the first DAC reads back as something else} -body {
    set old [bench_bias [file join $cases bias_line_old.sp]]
    list [dict get $old reference_na] [expr {[dict get $old diode] eq [dict get [drawn_bias] diode]}]
} -result {630 0}

test benches-9.3 {a bench whose bias line cannot be read fails, naming the line} -body {
    set path [file join $scratch garbled.sp]
    set channel [open $path w]
    puts $channel "title\nIref vdd bias 252nA\nXdiode bias bias 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 mult=1 m=1"
    close $channel
    set outcome [catch {bench_bias $path} message]
    list $outcome [string match "*cannot read 'Iref vdd bias 252nA'" $message]
} -result {1 1}

test benches-9.4 {a bench without its diode fails} -body {
    set path [file join $scratch nodiode.sp]
    set channel [open $path w]
    puts $channel "title\nIref vdd bias 252n"
    close $channel
    set outcome [catch {bench_bias $path} message]
    list $outcome [string match "*no diode" $message]
} -result {1 1}

# the low-code benches bias the cells from the DAC as drawn, with the request's IREF
test benches-9.5 {every bench on the drawn DAC sinks the request's IREF} -body {
    set request [::bitsiz::spec::read [file join $::root specs zcd.tcl]]
    set read {}
    set wrong {}
    foreach deck [lsort [glob [file join $root benches *.sp]]] {
        set text [text_of $deck]
        if {![regexp {\nXbias vdd 0 iref b0 b1 b2 b3 b4 b5 bias zcd_bias\n} $text]} {
            continue
        }
        lappend read [file rootname [file tail $deck]]
        if {![regexp {\nIref iref 0 ([0-9.]+)n\n} $text - value]
                || abs($value - [dict get $request bias iref_na]) > 1e-9} {
            lappend wrong [file tail $deck]
        }
    }
    list $read $wrong
} -result {{low_code_latch low_code_stage overdrive} {}}

file delete -force $scratch
cleanupTests
