package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
lappend auto_path [file join $root lib]
package require bitsiz

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bitsiz-zcd-[pid]]
file delete -force $scratch
file mkdir $scratch

proc fails_naming {script fragment} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    expr {[string first $fragment $message] >= 0 ? "fails" : "wrong error: $message"}
}

set request [::bitsiz::spec::read [file join $root specs zcd.tcl]]
set zero [dict map {key value} $::bitsiz::zcd::margins {expr 0}]
set base [::bitsiz::data::read_dict [file join $cases zcd prediction.tcl]]

# the fixture with one figure set at every table corner
proc with_figure {path value} {
    set prediction $::base
    dict for {label figures} [dict get $prediction corners] {
        if {![dict get $figures crossing]} {
            dict set prediction corners $label {*}$path $value
        }
    }
    return $prediction
}

proc row_of {rows name {crossing 0}} {
    foreach row $rows {
        if {[dict get $row constraint] eq $name && [dict get $row crossing] == $crossing} {
            return $row
        }
    }
    error "no row $name"
}

proc verdict {prediction name} {
    set row [row_of [::bitsiz::zcd::checks $prediction $::request $::zero] $name]
    expr {[dict get $row slack] >= 0 ? "accepted" : "refused"}
}

# each constraint just inside and just past its limit, margins zero
foreach {number name path inside past} {
    1 gain {gain_db} 60.001 59.999
    2 bandwidth {stages zcd_stage2 bw_mhz} 3.5001 3.4999
    3 dispersion {dispersion_ns} 59.999 60.001
    4 current {current_ua} 4.9999 5.0001
    5 offset {offset_mv} 7.9999 8.0001
    6 headroom {stages zcd_stage3 cmfb_headroom_mv} 0.001 -0.001
} {
    test zcd-1.$number "$name just inside its limit is accepted, just past it refused" -body {
        list [verdict [with_figure $path $inside] $name] [verdict [with_figure $path $past] $name]
    } -result {accepted refused}
}

test zcd-1.7 {area just inside its limit is accepted, just past it refused} -body {
    set inside $base
    dict set inside area area_um2 2499.9
    set past $base
    dict set past area area_um2 2500.1
    list [verdict $inside area] [verdict $past area]
} -result {accepted refused}

test zcd-1.9 {stage 1's own bandwidth row just inside its limit is accepted, just past it refused} -body {
    list [verdict [with_figure {stage1_alone_bw_mhz} 3.5001] stage1_alone] \
        [verdict [with_figure {stage1_alone_bw_mhz} 3.4999] stage1_alone]
} -result {accepted refused}

test zcd-1.10 {a stage's low-code ratio just inside its limit is accepted, just past it refused} -body {
    lmap ratio {0.9999 1.0001} {
        set rows [::bitsiz::zcd::checks [with_figure {stages zcd_stage2 low_code_ratio} $ratio] \
            $request $zero low_code]
        expr {[::bitsiz::zcd::accepted $rows] ? "accepted" : "refused"}
    }
} -result {accepted refused}

test zcd-1.11 {stage 1's common-mode margin into its bench's load just inside its bound is accepted, just past it refused} -body {
    lmap margin [list [expr {$::bitsiz::zcd::cm_margin_deg + 0.001}] [expr {$::bitsiz::zcd::cm_margin_deg - 0.001}]] {
        verdict [with_figure {stage1_alone_cm_margin_deg} $margin] cm_margin
    }
} -result {accepted refused}

test zcd-1.12 {the common-mode row names the stage of least margin, either order} -body {
    lmap order {{31 32} {32 31}} {
        lassign $order second third
        set prediction [with_figure {stages zcd_stage2 cm_margin_deg} $second]
        dict for {label figures} [dict get $prediction corners] {
            if {![dict get $figures crossing]} {
                dict set prediction corners $label stages zcd_stage3 cm_margin_deg $third
            }
        }
        set row [row_of [::bitsiz::zcd::checks $prediction $request $zero cm_margin] cm_margin]
        list [dict get $row what] [dict get $row value]
    }
} -result {{zcd_stage2 31} {zcd_stage3 31}}

test zcd-1.8 {the margin moves the bound inward} -body {
    set margins $zero
    dict set margins gain_db 3
    set prediction [with_figure {gain_db} 62.5]
    set row [row_of [::bitsiz::zcd::checks $prediction $request $margins] gain]
    list [dict get $row slack] [::bitsiz::zcd::accepted [list $row]]
} -result {-0.5 0}

# the worst corner, given unequal values in both orders
foreach {number first second worst} {
    1 61 62 {tt 27 C 1.0 V}
    2 62 61 {ss -40 C 0.95 V}
} {
    test zcd-2.$number "the worst gain is the least, corners in order $first then $second" -body {
        set prediction $base
        dict set prediction corners {tt 27 C 1.0 V} gain_db $first
        dict set prediction corners {ss -40 C 0.95 V} gain_db $second
        dict get [row_of [::bitsiz::zcd::checks $prediction $request $zero] gain] corner
    } -result $worst
}

foreach {number first second worst} {
    3 50 55 {ss -40 C 0.95 V}
    4 55 50 {tt 27 C 1.0 V}
} {
    test zcd-2.$number "the worst dispersion is the greatest, $first then $second" -body {
        set prediction $base
        dict set prediction corners {tt 27 C 1.0 V} dispersion_ns $first
        dict set prediction corners {ss -40 C 0.95 V} dispersion_ns $second
        dict get [row_of [::bitsiz::zcd::checks $prediction $request $zero] dispersion] corner
    } -result $worst
}

test zcd-2.5 {the bandwidth row names the slowest stage of the worst corner} -body {
    set row [row_of [::bitsiz::zcd::checks $base $request $zero] bandwidth]
    list [dict get $row corner] [dict get $row what] [dict get $row value]
} -result {{ss -40 C 0.95 V} zcd_stage1 4.5}

test zcd-2.6 {the headroom row names the device with least headroom, either order} -body {
    set first [with_figure {stages zcd_stage2 load_headroom_mv} 5]
    dict set first corners {ss -40 C 0.95 V} stages zcd_stage3 tail_headroom_mv 4
    set second [with_figure {stages zcd_stage2 load_headroom_mv} 4]
    dict set second corners {ss -40 C 0.95 V} stages zcd_stage3 tail_headroom_mv 5
    lmap prediction [list $first $second] {
        set row [row_of [::bitsiz::zcd::checks $prediction $request $zero] headroom]
        list [dict get $row corner] [dict get $row what]
    }
} -result {{{ss -40 C 0.95 V} {zcd_stage3 tail}} {{tt 27 C 1.0 V} {zcd_stage2 load}}}

# each stage's loads are a row of their own, at that stage's worst corner
test zcd-2.8 {the low-code rows name each stage at its greatest ratio, either order} -body {
    lmap order {{0.6 0.8} {0.8 0.6}} {
        lassign $order first second
        set prediction [with_figure {stages zcd_stage3 low_code_ratio} 0.2]
        dict set prediction corners {tt 27 C 1.0 V} stages zcd_stage2 low_code_ratio $first
        dict set prediction corners {ss -40 C 0.95 V} stages zcd_stage2 low_code_ratio $second
        lmap row [::bitsiz::zcd::checks $prediction $request $zero low_code] {
            if {[dict get $row crossing]} {
                continue
            }
            list [dict get $row what] [dict get $row corner] [dict get $row value]
        }
    }
} -result {{{{zcd_stage1 loads} {tt 27 C 1.0 V} 0.5} {{zcd_stage2 loads} {ss -40 C 0.95 V} 0.8} {{zcd_stage3 loads} {tt 27 C 1.0 V} 0.2}} {{{zcd_stage1 loads} {tt 27 C 1.0 V} 0.5} {{zcd_stage2 loads} {tt 27 C 1.0 V} 0.8} {{zcd_stage3 loads} {tt 27 C 1.0 V} 0.2}}}

test zcd-2.7 {a crossing corner is reported apart and does not refuse the design} -body {
    set rows [::bitsiz::zcd::checks $base $request $zero]
    set row [row_of $rows dispersion 1]
    list [dict get $row corner] [expr {[dict get $row slack] < 0}] [::bitsiz::zcd::accepted $rows]
} -result {{ff 85 C 0.95 V} 1 1}

test zcd-2.11 {a garbled figure fails} -body {
    fails_naming {::bitsiz::zcd::checks [with_figure {current_ua} 3,5] $request $zero} "is not a number"
} -result fails

test zcd-2.9 {a missing margin fails} -body {
    fails_naming {::bitsiz::zcd::checks $base $request [dict remove $zero offset_mv]} "margin offset_mv"
} -result fails

test zcd-2.10 {a prediction without table corners fails} -body {
    set prediction $base
    dict set prediction corners [dict filter [dict get $base corners] key {ff*}]
    fails_naming {::bitsiz::zcd::checks $prediction $request $zero} "no table corner"
} -result fails

# The common-mode loop. With no capacitance between its nodes it is three
# poles in a row: T0 / ((1 + s/p1)(1 + s/p2)(1 + s/p3)), with T0 the
# product of gm_load, g_ref and the drive over the three conductances.
proc cm_poles {p1 p2 p3 t0} {
    set g_o 1e-7
    set g_p 1e-6
    set g_t 1e-6
    set g_ref 1e-6
    set drive 2e-6
    set gm_load [expr {$t0 * $g_o * $g_p * ($g_t + $g_ref) / ($g_ref * $drive)}]
    set two_pi [expr {2 * acos(-1)}]
    dict create g_o $g_o c_o [expr {$g_o / ($two_pi * $p1)}] c_op 0.0 c_ot 0.0 gm_load $gm_load \
        g_p $g_p c_p [expr {$g_p / ($two_pi * $p2)}] g_ref $g_ref gds_ref 0.0 g_t $g_t \
        c_t [expr {($g_t + $g_ref) / ($two_pi * $p3)}] c_comp 0.0 drive $drive
}

# the same loop's margin by bisection on the magnitude, as a second method
proc poles_margin {p1 p2 p3 t0} {
    set low 1.0
    set high 1e9
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set magnitude [expr {$t0 / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2) * (1 + ($f / $p3) ** 2))}]
        if {$magnitude > 1} {
            set low $f
        } else {
            set high $f
        }
    }
    expr {180 - (atan($f / $p1) + atan($f / $p2) + atan($f / $p3)) * 180 / acos(-1)}
}

test zcd-8.1 {the loop's margin matches three known poles within 0.3 degrees, and its gain at 1 kHz} -body {
    lmap case {{1e4 1e6 1e9 100} {1e4 3e5 2e7 300} {2e5 4e6 5e6 30}} {
        lassign $case p1 p2 p3 t0
        set predicted [::bitsiz::zcd::cm_loop [cm_poles {*}$case]]
        set low [expr {$t0 / sqrt((1 + (1e3 / $p1) ** 2) * (1 + (1e3 / $p2) ** 2) * (1 + (1e3 / $p3) ** 2))}]
        list [expr {abs([dict get $predicted margin_deg] - [poles_margin {*}$case]) < 0.3}] \
            [expr {abs([dict get $predicted dc_gain] / $low - 1) < 1e-6}]
    }
} -result {{1 1} {1 1} {1 1}}

test zcd-8.2 {a capacitor from VP to the CMFB tail node adds margin} -body {
    set network [cm_poles 1e4 3e5 2e7 300]
    set without [dict get [::bitsiz::zcd::cm_loop $network] margin_deg]
    dict set network c_comp [expr {10 * [dict get $network c_p]}]
    dict set network gds_ref 1e-9
    expr {[dict get [::bitsiz::zcd::cm_loop $network] margin_deg] > $without + 10}
} -result 1

test zcd-8.3 {a loop whose gain never reaches 1 has 180 degrees} -body {
    dict get [::bitsiz::zcd::cm_loop [cm_poles 1e4 1e6 1e9 0.5]] margin_deg
} -result 180.0

test zcd-8.4 {a loop that feeds back in the wrong sense fails} -body {
    set network [cm_poles 1e4 1e6 1e9 100]
    dict set network gm_load [expr {-[dict get $network gm_load]}]
    fails_naming {::bitsiz::zcd::cm_loop $network} "wrong sense"
} -result fails

test zcd-8.5 {a loop still above unity gain at 1 GHz fails} -body {
    fails_naming {::bitsiz::zcd::cm_loop [cm_poles 1e8 1e12 1e12 100]} "still above 1"
} -result fails

test zcd-8.6 {a garbled or negative capacitance fails, and so does a garbled device figure} -body {
    set sizes [::bitsiz::cells::read_sizes [file join $root designs zcd sizes.tcl]]
    set point [dict create devices [dict create pair {gm 1 gds 1 gmb 1 cgg 1 cgs 1 cgd 1 cdd 1}]]
    foreach role {tail load cmfb_load cmfb_sense cmfb_tail} {
        dict set point devices $role {gm 1e-6 gds 1e-8 gmb 1e-7 cgg 1e-15 cgs 5e-16 cgd 1e-16 cdd 1e-15}
    }
    list [fails_naming {::bitsiz::zcd::cm_network $sizes zcd_stage1 $point 5f 1e-13} "not a number"] \
        [fails_naming {::bitsiz::zcd::cm_network $sizes zcd_stage1 $point 5e-15 -1e-13} "not a number"] \
        [fails_naming {::bitsiz::zcd::cm_network $sizes zcd_stage1 \
            [dict set point devices load gds 1,5e-8] 5e-15 1e-13} "load: gds"]
} -result {fails fails fails}

test zcd-8.7 {a stage without its compensation fails and names it} -body {
    set sizes [::bitsiz::cells::read_sizes [file join $root designs zcd sizes.tcl]]
    dict unset sizes zcd_stage2 cmfb_comp
    fails_naming {::bitsiz::zcd::comp_f $sizes zcd_stage2} "zcd_stage2: sizes have no device 'cmfb_comp'"
} -result fails

# the sense gates broken out, in the schematic's and in the extraction's spelling
set sense_schematic {.subckt zcd_stage1 VDD VSS INP INN OUTP OUTN VCM BIAS
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5
XM7 VDD OUTP CTAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1
+ mult=1 m=1
XM8 VDD OUTN CTAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 mult=1 m=1
XM9 VP VCM CTAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 mult=2 m=2
.ends}
set sense_extracted {.subckt zcd_stage1 VDD VSS INP INN OUTP OUTN VCM BIAS
X17 VDD OUTN ctail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
X20 ctail OUTP VDD VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
X21 OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
.ends}

test zcd-9.1 {the sense gates go to SP and SN in both spellings, and nothing else moves} -body {
    list [lrange [split [::bitsiz::zcd::broken_sense $sense_schematic] \n] 0 4] \
        [lrange [split [::bitsiz::zcd::broken_sense $sense_extracted] \n] 0 3]
} -result {{{.subckt zcd_stage1_broken VDD VSS INP INN OUTP OUTN VCM BIAS SP SN} {XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5} {XM7 VDD SP CTAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 mult=1 m=1} {XM8 VDD SN CTAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 mult=1 m=1} {XM9 VP VCM CTAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 mult=2 m=2}} {{.subckt zcd_stage1_broken VDD VSS INP INN OUTP OUTN VCM BIAS SP SN} {X17 VDD SN ctail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5} {X20 ctail SP VDD VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5} {X21 OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4}}}

test zcd-9.2 {a netlist with one sense device, two on one output, or no stage 1 fails} -body {
    set one [string map {"XM8 VDD OUTN CTAIL" "XM8 VDD OUTN TAIL"} $sense_schematic]
    set same [string map {"XM8 VDD OUTN CTAIL" "XM8 VDD OUTP CTAIL"} $sense_schematic]
    set none [string map {"zcd_stage1 " "zcd_stage2 "} $sense_schematic]
    list [fails_naming {::bitsiz::zcd::broken_sense $one} "go to SP, not one to each output"] \
        [fails_naming {::bitsiz::zcd::broken_sense $same} "go to SP SP, not one to each output"] \
        [fails_naming {::bitsiz::zcd::broken_sense $none} "holds 0 subcircuits zcd_stage1"]
} -result {fails fails fails}

# bandwidth of a stage from its loads
test zcd-3.1 {a plain capacitive load gives gout over 2 pi C} -body {
    set load {c 10e-15 cgd 0 gain 0 pole 0}
    set f [::bitsiz::zcd::stage_bandwidth 1e-6 20e-15 [list $load $load]]
    expr {abs($f / (1e-6 / (2 * acos(-1) * 30e-15)) - 1) < 1e-6}
} -result 1

test zcd-3.2 {a Miller load with no pole of its own is Cgd times one plus the gain} -body {
    set f [::bitsiz::zcd::stage_bandwidth 1e-6 20e-15 [lrepeat 2 {c 2e-15 cgd 0.5e-15 gain 15 pole 0}]]
    expr {abs($f / (1e-6 / (2 * acos(-1) * 30e-15)) - 1) < 1e-6}
} -result 1

test zcd-3.3 {unequal sides give a bandwidth between their own poles, either order} -body {
    set small {c 5e-15 cgd 0 gain 0 pole 0}
    set large {c 25e-15 cgd 0 gain 0 pole 0}
    set one [::bitsiz::zcd::stage_bandwidth 1e-6 5e-15 [list $small $large]]
    set two [::bitsiz::zcd::stage_bandwidth 1e-6 5e-15 [list $large $small]]
    set low [expr {1e-6 / (2 * acos(-1) * 30e-15)}]
    set high [expr {1e-6 / (2 * acos(-1) * 10e-15)}]
    list [expr {$one == $two}] [expr {$one > $low && $one < $high}] \
        [expr {abs([::bitsiz::zcd::relative_response 1e-6 5e-15 [list $small $large] $one] - sqrt(0.5)) < 1e-9}]
} -result {1 1 1}

test zcd-3.4 {a next stage with a pole of its own loads less than its DC Miller capacitance} -body {
    set static [::bitsiz::zcd::stage_bandwidth 1e-6 20e-15 [lrepeat 2 {c 2e-15 cgd 0.5e-15 gain 30 pole 0}]]
    set slow [::bitsiz::zcd::stage_bandwidth 1e-6 20e-15 [lrepeat 2 {c 2e-15 cgd 0.5e-15 gain 30 pole 2e6}]]
    expr {$slow > $static}
} -result 1

test zcd-3.5 {a stage whose bandwidth is out of the search range fails} -body {
    fails_naming {::bitsiz::zcd::stage_bandwidth 1e-15 1e-12 [lrepeat 2 {c 0 cgd 0 gain 0 pole 0}]} \
        "outside 1 kHz to 10 GHz"
} -result fails

# area
test zcd-4.1 {the drawn area is read from the macro's own SIZE} -body {
    file copy -force [file join $cases zcd cell.lef] [file join $scratch zcd_stage1.lef]
    ::bitsiz::zcd::drawn_area zcd_stage1 $scratch
} -result 200.0

test zcd-4.2 {an abstract without the macro's SIZE fails} -body {
    set channel [open [file join $scratch zcd_latch.lef] w]
    puts $channel "MACRO zcd_latch\n  CLASS BLOCK ;\nEND zcd_latch"
    close $channel
    fails_naming {::bitsiz::zcd::drawn_area zcd_latch $scratch} "has no SIZE for zcd_latch"
} -result fails

test zcd-4.3 {a device's footprint is its fingers of W plus margin by L plus margin} -body {
    set sizes [::bitsiz::cells::read_sizes [file join $root designs zcd sizes.tcl]]
    dict set sizes zcd_stage2 pair {model nfet_01v8_lvt w_um 1 l_um 0.5 fingers 2}
    set before [::bitsiz::zcd::footprint $sizes zcd_stage2]
    dict set sizes zcd_stage2 pair {model nfet_01v8_lvt w_um 1 l_um 0.5 fingers 3}
    set margin $::bitsiz::zcd::footprint_margin_um
    expr {abs([::bitsiz::zcd::footprint $sizes zcd_stage2] - $before
        - 2 * (1 + $margin) * (0.5 + $margin)) < 1e-9}
} -result 1

test zcd-4.4 {the packing factor is stage 1's drawn area over its footprint} -body {
    set folder [file join $scratch drawn]
    file mkdir $folder
    file copy -force [file join $root designs zcd sizes.tcl] $folder
    file copy -force [file join $cases zcd cell.lef] [file join $folder zcd_stage1.lef]
    foreach cell {zcd_latch zcd_bias} {
        file copy -force [file join $root designs zcd $cell.lef] $folder
    }
    set sizes [::bitsiz::cells::read_sizes [file join $root designs zcd sizes.tcl]]
    set area [::bitsiz::zcd::area $sizes -folder $folder]
    list [expr {abs([dict get $area packing] * [::bitsiz::zcd::footprint $sizes zcd_stage1] - 200) < 1e-9}] \
        [expr {[dict get $area cells zcd_latch estimate_um2] == [::bitsiz::zcd::drawn_area zcd_latch]}]
} -result {1 1}

test zcd-4.5 {no drawn stage to calibrate on fails} -body {
    set folder [file join $scratch undrawn]
    file mkdir $folder
    file copy -force [file join $root designs zcd sizes.tcl] $folder
    set sizes [::bitsiz::cells::read_sizes [file join $root designs zcd sizes.tcl]]
    fails_naming {::bitsiz::zcd::area $sizes -folder $folder} "no drawn stage"
} -result fails

# sizes
test zcd-5.1 {a missing sizes file fails and names it} -body {
    fails_naming {::bitsiz::cells::read_sizes [file join $scratch none.tcl]} [file join $scratch none.tcl]
} -result fails

test zcd-5.5 {a sizes file that is not a dict fails and names it} -body {
    set path [file join $scratch odd.tcl]
    set channel [open $path w]
    puts $channel "zcd_stage1 {pair {}} zcd_stage2"
    close $channel
    fails_naming {::bitsiz::cells::read_sizes $path} "$path does not hold a dict"
} -result fails

test zcd-5.2 {the designed cells are filled in from their own files} -body {
    set sizes [::bitsiz::cells::read_sizes [file join $cases sizes stages.tcl]]
    list [dict exists $sizes zcd_latch pair] [dict exists $sizes zcd_bias diode] \
        [llength [::bitsiz::cells::devices zcd_stage3 $sizes]]
} -result {1 1 11}

test zcd-5.3 {an own sizes file holding another cell fails} -body {
    set folder [file join $scratch own]
    file mkdir $folder
    set channel [open [file join $folder zcd_latch.tcl] w]
    puts $channel "zcd_bias {}"
    close $channel
    file copy -force [file join $root sizes zcd_bias.tcl] $folder
    fails_naming {::bitsiz::cells::read_sizes [file join $cases sizes stages.tcl] $folder} \
        "must hold zcd_latch alone"
} -result fails

test zcd-5.6 {the designed cells alone come from their own files, and a missing one fails naming it} -body {
    set folder [file join $scratch designed]
    file mkdir $folder
    file copy -force [file join $root sizes zcd_latch.tcl] $folder
    list [lsort [dict keys [::bitsiz::cells::designed_sizes]]] \
        [fails_naming {::bitsiz::cells::designed_sizes $folder} [file join $folder zcd_bias.tcl]]
} -result {{zcd_bias zcd_latch} fails}

test zcd-5.4 {a sizes file that holds the designed cells keeps its own} -body {
    set sizes [::bitsiz::data::read_dict [file join $cases sizes zcd.tcl]]
    set path [file join $scratch full.tcl]
    set channel [open $path w]
    dict set sizes zcd_latch pair fingers 3
    dict for {cell devices} $sizes {
        puts $channel [list $cell $devices]
    }
    close $channel
    dict get [::bitsiz::cells::read_sizes $path] zcd_latch pair fingers
} -result 3

# sign-off corners and the comparison's inputs
test zcd-6.1 {the locked limits give the seven sign-off corners} -body {
    set corners [::bitsiz::zcd::signoff_corners [file join $root signoff zcd.limits.toml]]
    list [dict keys $corners] [dict get $corners slow_cold]
} -result {{tt slow_cold slow_hot fast_cold fast_hot slow_fast fast_slow} {process ss vdd 0.95 temp -40}}

test zcd-6.2 {a corner without its supply fails} -body {
    set path [file join $scratch limits.toml]
    set channel [open $path w]
    puts $channel "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 27\n\n\[\[spec\]\]\nvdd = 1.0"
    close $channel
    fails_naming {::bitsiz::zcd::signoff_corners $path} "a corner has no vdd"
} -result fails

test zcd-6.3 {a limits file without corners, or a missing one, fails and names it} -body {
    set path [file join $scratch empty.toml]
    set channel [open $path w]
    puts $channel "kind = \"analog\""
    close $channel
    list [fails_naming {::bitsiz::zcd::signoff_corners $path} "$path holds no corner"] \
        [fails_naming {::bitsiz::zcd::signoff_corners [file join $scratch none.toml]} none.toml]
} -result {fails fails}

test zcd-6.4 {a comparison without signoff's figures fails and names the file} -body {
    set sizes [::bitsiz::cells::read_sizes [file join $root designs zcd sizes.tcl]]
    fails_naming {::bitsiz::zcd::stage1_comparison $sizes $request {} $scratch {tt {process tt temp 27 vdd 1.0}}} \
        [file join $scratch values.csv]
} -result fails

test zcd-6.5 {a comparison without a corner's offset fails and names the corner} -body {
    set runs [file join $scratch runs]
    foreach {bench text} {stage_ac "gain_db = 24.5\nbw_mhz = 5.0\ntail_vds_mv = 211" \
            stage_transfer "vsw_mv = 521\nvlin_mv = 81" bias_code "top_na = 633"} {
        file mkdir [file join $runs $bench tt]
        set channel [open [file join $runs $bench tt run.log] w]
        puts $channel $text
        close $channel
    }
    set channel [open [file join $runs values.csv] w]
    puts $channel "row,where,value,unit,netlist\nstage1_alone_offset,\"slow_cold, sigma of 40 samples\",3.7,mV,layout"
    close $channel
    set sizes [::bitsiz::cells::read_sizes [file join $root designs zcd sizes.tcl]]
    fails_naming {::bitsiz::zcd::stage1_comparison $sizes $request {} $runs {tt {process tt temp 27 vdd 1.0}}} \
        "has no stage 1 offset at tt"
} -result fails

# The loads' 4 um length, which the low codes need, raises the CMFB diode's
# VSG, and VP then comes within a few millivolts of the CMFB tail node at
# the slow PMOS corners. This reads the committed prediction.
test zcd-6.6 {every CMFB reference device of the committed choice keeps four thermal voltages of VDS} -body {
    set prediction [::bitsiz::data::read_dict [file join $root designs zcd predicted.tcl]]
    set short {}
    dict for {label figures} [dict get $prediction corners] {
        set need [expr {4e3 * [::bitsiz::gmid::thermal_voltage [dict get $figures temp]]}]
        dict for {cell stage} [dict get $figures stages] {
            if {[dict get $stage cmfb_ref_vds_mv] < $need} {
                lappend short [format "%s %s %.1f mV" $label $cell [dict get $stage cmfb_ref_vds_mv]]
            }
        }
    }
    return $short
} -result {}

file delete -force $scratch
cleanupTests
