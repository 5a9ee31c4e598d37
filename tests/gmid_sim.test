package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require bitsiz
namespace path ::bitsiz::gmid

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bitsiz-gmid-sim-[pid]]
file delete -force $scratch
file mkdir $scratch
set env(HOME) [file join $scratch home]
file mkdir [file join $env(HOME) .xschem]

set sizes [::bitsiz::cells::read_sizes [file join $root designs zcd sizes.tcl]]
# the stage benches' ideal source on the bias line
set bench_reference $::bitsiz::zcd::bench_reference

set corners {
    tt {process tt temp 27 vdd 1.0}
    slow_cold {process ss temp -40 vdd 0.95}
}

proc fails_naming {script word} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    expr {[string first $word $message] >= 0 ? 1 : $message}
}

# stage 1's schematic at tt and slow_cold, operating point and ac, once
proc measured {} {
    global scratch root measured corners
    if {[info exists measured]} {
        return $measured
    }
    set build [file join $scratch build]
    exec [info nameofexecutable] [file join $root bin bitsiz] views \
        --sizes [file join $root designs zcd sizes.tcl] --build $build
    set netlist [file join $build netlist zcd_stage1.spice]
    set jobs {}
    set names {}
    dict for {corner values} $corners {
        foreach bench {stage_op stage_ac} {
            lappend jobs [list [file join $scratch $bench $corner] [::bitsiz::ngspice::deck \
                [::bitsiz::ngspice::bench $bench] -corner $values -include [list $netlist]]]
            lappend names $corner $bench
        }
    }
    set measured [dict create]
    foreach result [::bitsiz::ngspice::run_all $jobs] {corner bench} $names {
        ::bitsiz::ngspice::require $result {} "$bench at $corner"
        dict set measured $corner [dict merge [expr {[dict exists $measured $corner] ?
            [dict get $measured $corner] : {}}] [dict get $result figures]]
    }
    return $measured
}

proc device_size {role} {
    if {$role eq "diode"} {
        return [dict get $::sizes zcd_bias diode]
    }
    dict get $::sizes zcd_stage1 $role
}

# a fresh operating point of one table device
proc device_op {device l w process temp vgs vds vsb} {
    set channel [open [file join $::here cases gmid device_op.sp] r]
    set text [string map [list DEVICE $device] [read $channel]]
    close $channel
    set sign [expr {[string match p* $device] ? -1 : 1}]
    set deck [::bitsiz::ngspice::deck $text -corner [list process $process temp $temp vdd 1.0] \
        -params [list vgs $vgs vds $vds vsb $vsb sign $sign l $l w $w]]
    set result [::bitsiz::ngspice::run [file join $::scratch op $device-$l-$w] $deck]
    ::bitsiz::ngspice::require $result $::bitsiz::gmid::columns "device_op of $device"
}

test gmid_sim-1.1 {the build holds a table for every process, temperature and geometry} -body {
    set index [::bitsiz::data::read_dict [file join $::bitsiz::gmid::directory index.tcl]]
    set missing 0
    foreach process $::bitsiz::gmid::processes {
        foreach temp $::bitsiz::gmid::temperatures {
            foreach geometry [geometries] {
                if {![file exists [path $process $temp {*}$geometry]]} {
                    incr missing
                }
            }
        }
    }
    list [dict get $index processes] [dict get $index ngspice_processes] [llength [geometries]] $missing
} -result {{tt ss ff sf fs} 5 39 0}

proc point_against_op {device l w process temp vgs vds vsb} {
    set point [lookup [table $device $l $w $process $temp] -vgs $vgs -vds $vds -vsb $vsb]
    set fresh [device_op $device $l $w $process $temp $vgs $vds $vsb]
    set ratios {}
    foreach figure $::bitsiz::gmid::columns {
        lappend ratios [format %.4f [expr {[dict get $point $figure] / [dict get $fresh $figure]}]]
    }
    puts "$device $l/$w, $process $temp C, VGS $vgs, VDS $vds, VSB $vsb:\
        table over ngspice for [join $::bitsiz::gmid::columns {, }]: $ratios"
    set within {}
    foreach ratio $ratios {
        lappend within [expr {abs($ratio - 1) < 0.02}]
    }
    lsort -unique $within
}

# off the grid in VGS, VDS and VSB, at the bias of stage 1's pair and load at tt
test gmid_sim-1.2 {a table point against a fresh operating point within 2 %} -body {
    list [point_against_op nfet_01v8_lvt 0.18 7 tt 27 0.4385 0.4294 0.2115] \
        [point_against_op pfet_01v8_lvt 1.5 1 tt 27 0.4637 0.3590 0]
} -result {1 1}

# moderate inversion close to the edge of saturation, between VDS steps of 50 mV
test gmid_sim-1.3 {a point near saturation's edge against a fresh operating point} -body {
    point_against_op nfet_01v8_lvt 1 1 tt 27 0.5721 0.1180 0
} -result 1

# the interpolation error at the bias of every device of the circuit
test gmid_sim-2.1 {every stage 1 device at its operating point, tt and slow_cold, within 2 %} -body {
    set worst {}
    dict for {corner values} $corners {
        set figures [dict get [measured] $corner]
        foreach role {pair tail load cmfb_load cmfb_sense cmfb_ref cmfb_tail diode} {
            set size [device_size $role]
            dict with size {}
            set table [table $model $l_um $w_um [dict get $values process] [dict get $values temp]]
            set vgs [expr {abs([dict get $figures ${role}_vgs])}]
            set vds [expr {abs([dict get $figures ${role}_vds])}]
            set vsb [expr {max(0.0, ([string match p* $model] ? 1 : -1) * [dict get $figures ${role}_vbs])}]
            set id [expr {abs([dict get $figures ${role}_id]) / $fingers}]
            set by_gate [lookup $table -vgs $vgs -vds $vds -vsb $vsb]
            set by_density [lookup $table -density [expr {$id / $w_um}] -vds $vds -vsb $vsb]
            foreach figure {gm gds} {
                set simulated [expr {abs([dict get $figures ${role}_$figure]) / $fingers}]
                foreach {how point} [list gate $by_gate density $by_density] {
                    lappend worst [list [expr {abs([dict get $point $figure] / $simulated - 1)}] \
                        "$figure of $role at $corner by $how"]
                }
            }
            lappend worst [list [expr {abs([dict get $by_gate id] / $id - 1)}] "ID of $role at $corner"]
        }
    }
    lassign [::bitsiz::gmid::greatest $worst] error where
    puts [format "greatest interpolation error %.2f %%, %s" [expr {$error * 100}] $where]
    expr {$error < 0.02}
} -result 1

# R3: a tt point in weak inversion has no gm/ID entry at 85 C
test gmid_sim-3.1 {a tt point at 25 per volt carried to ss and ff at 85 C by current density} -body {
    set results {}
    foreach {l w} {0.18 7 0.5 1} {
        set design [lookup [table nfet_01v8_lvt $l $w tt 27] -gmid 25 -vds 0.4 -vsb 0.2]
        foreach process {ss ff} {
            set hot [table nfet_01v8_lvt $l $w $process 85]
            set point [lookup $hot -density [dict get $design density] -vds 0.4 -vsb 0.2]
            set finite 1
            foreach figure {gm gds cgg cdd} {
                set value [dict get $point $figure]
                set finite [expr {$finite && $value > 0 && $value < 1}]
            }
            set greatest [lindex [greatest_gmid $hot 0.4 0.2] 0]
            puts [format "nfet_01v8_lvt %s/%s, %s 85 C: gm/ID %.2f per V at the tt density, greatest %.2f" \
                $l $w $process [dict get $point gmid] $greatest]
            lappend results $finite [expr {$greatest < 25}]
        }
    }
    set results
} -result {1 1 1 1 1 1 1 1}

# R12: at every table corner, both outer supplies, and the quartered tail
test gmid_sim-4.1 {every device of zcd_stage1 stays inside the tables at all 15 corners} -body {
    set failures {}
    set greatest_vds 0.0
    set greatest_vsb 0.0
    foreach process $::bitsiz::gmid::processes {
        foreach temp $::bitsiz::gmid::temperatures {
            foreach vdd {0.95 1.05} {
                foreach tail {"" 1} {
                    set corner [list process $process temp $temp vdd $vdd]
                    if {[catch {::bitsiz::zcd::stage_point $::sizes zcd_stage1 $corner -reference $::bench_reference \
                            -tail_fingers $tail} point]} {
                        lappend failures "$corner tail '$tail': $point"
                        continue
                    }
                    dict for {role device} [dict get $point devices] {
                        set greatest_vds [expr {max($greatest_vds, [dict get $device vds])}]
                        set greatest_vsb [expr {max($greatest_vsb, [dict get $device vsb])}]
                    }
                }
            }
        }
    }
    puts [format "greatest VDS %.3f V and VSB %.3f V over 15 corners, two supplies, two tails" \
        $greatest_vds $greatest_vsb]
    set failures
} -result {}

test gmid_sim-4.2 {the quartered tail raises the tail node at ff, 85 C} -body {
    set corner {process ff temp 85 vdd 1.05}
    set whole [::bitsiz::zcd::stage_point $sizes zcd_stage1 $corner -reference $bench_reference]
    set quarter [::bitsiz::zcd::stage_point $sizes zcd_stage1 $corner -reference $bench_reference -tail_fingers 1]
    puts [format "ff, 85 C tail node: %.3f V, %.3f V with the tail quartered" \
        [dict get $whole vtail] [dict get $quarter vtail]]
    list [expr {[dict get $quarter vtail] > [dict get $whole vtail]}] \
        [expr {abs([dict get $quarter itail] / [dict get $whole itail] - 0.25) < 0.02}]
} -result {1 1}

# R13: each corner at the bias its circuit sets, against the schematic
proc compared {corner} {
    set predicted [::bitsiz::zcd::stage_point $::sizes zcd_stage1 [dict get $::corners $corner] \
        -reference $::bench_reference]
    set measured [::bitsiz::zcd::measured_point [dict get [measured] $corner]]
    set rows [::bitsiz::zcd::compare_point $predicted $measured]
    puts [::bitsiz::zcd::compare_table $rows "zcd_stage1 at $corner, tables against the schematic"]
    return [dict create predicted $predicted measured $measured rows $rows]
}

foreach corner {tt slow_cold} number {1 2} {
    test gmid_sim-5.$number "stage 1 predicted from the tables at $corner" -body {
        set compared [compared $corner]
        set ratios [dict create]
        foreach row [dict get $compared rows] {
            dict set ratios [lindex $row 0] [lindex $row 4]
        }
        set gain_error [expr {[dict get $compared predicted gain_db] - [dict get $compared measured gain_db]}]
        list [expr {abs([dict get $ratios "tail current"] - 1) < 0.05}] \
            [expr {abs([dict get $ratios "pair gm"] - 1) < 0.05}] \
            [expr {abs($gain_error) < 1.0}] \
            [expr {abs([dict get $ratios bandwidth] - 1) < 0.05}]
    } -result {1 1 1 1}
}

# R13's failing case: the slow corner at the design corner's current
test gmid_sim-5.4 {holding tt's current at slow_cold puts the pair's gm more than 5 % high} -body {
    set tt [::bitsiz::zcd::stage_point $sizes zcd_stage1 [dict get $corners tt] -reference $bench_reference]
    set cold [::bitsiz::zcd::stage_point $sizes zcd_stage1 [dict get $corners slow_cold] \
        -reference $bench_reference]
    set pair [dict get $sizes zcd_stage1 pair]
    set vtail [dict get $cold vtail]
    set held [lookup [table nfet_01v8_lvt 0.18 7 ss -40] \
        -density [expr {[dict get $tt itail] / 2.0 / [dict get $pair fingers] / [dict get $pair w_um]}] \
        -vds [expr {0.65 - $vtail}] -vsb $vtail]
    set ratio [expr {[dict get $pair fingers] * [dict get $held gm] / [dict get $cold gm]}]
    set measured [dict get [measured] slow_cold pair_gm]
    puts [format "slow_cold pair gm: %.2f uS at its own tail, %.2f uS at tt's, %.2f uS measured" \
        [expr {[dict get $cold gm] * 1e6}] [expr {[dict get $pair fingers] * [dict get $held gm] * 1e6}] \
        [expr {$measured * 1e6}]]
    expr {$ratio > 1.05}
} -result 1

test gmid_sim-5.3 {a measured point without a figure fails} -body {
    fails_naming {::bitsiz::zcd::measured_point {bias_v 0.5}} "figures have no tail_v"
} -result 1

test gmid_sim-6.1 {a corner without a supply fails} -body {
    fails_naming {::bitsiz::zcd::stage_point $sizes zcd_stage1 {process tt temp 27} -reference $bench_reference} "has no vdd"
} -result 1

test gmid_sim-6.2 {a node that has not settled in the count fails} -body {
    set saved $::bitsiz::zcd::settings
    dict set ::bitsiz::zcd::settings settle_iterations 2
    set outcome [fails_naming {::bitsiz::zcd::stage_point $sizes zcd_stage1 [dict get $corners tt] -reference $bench_reference} \
        "stage tail node did not settle in 2 steps"]
    set ::bitsiz::zcd::settings $saved
    set outcome
} -result 1

test gmid_sim-6.3 {a stage without its reference current fails} -body {
    fails_naming {::bitsiz::zcd::stage_point $sizes zcd_stage1 [dict get $corners tt]} "needs -reference"
} -result 1

file delete -force $scratch
cleanupTests
