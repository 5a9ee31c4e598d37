package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
lappend auto_path [file join $root lib]
package require bitsiz

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bitsiz-zcd-sim-[pid]]
file delete -force $scratch
file mkdir $scratch

proc fails_naming {script fragment} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    expr {[string first $fragment $message] >= 0 ? "fails" : "wrong error: $message"}
}

proc text_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc written {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set netlists [file join $root build netlist]
set request [::bitsiz::spec::read [file join $root specs zcd.tcl]]
set sizes [::bitsiz::cells::read_sizes [file join $root designs zcd sizes.tcl]]
set corners {
    tt {process tt temp 27 vdd 1.0}
    slow_hot {process ss temp 85 vdd 0.95}
}

# stage 1's schematic netlist as another subcircuit with other sizes
proc renamed_stage {name sizes cell} {
    set text [string map [list "\n+ " " "] [text_of [file join $::netlists zcd_stage1.spice]]]
    set devices [dict create]
    foreach device [::bitsiz::cells::devices $cell $sizes] {
        dict set devices X[dict get $device name] $device
    }
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt zcd_stage1 } $line]} {
            set line [string map [list zcd_stage1 $name] $line]
        } elseif {[regexp {^(XM\d+) } $line -> instance]} {
            set device [dict get $devices $instance]
            regsub { L=\S+} $line " L=[dict get $device l_um]" line
            regsub { W=\S+} $line " W=[dict get $device w_um]" line
            regsub { mult=\d+ m=\d+} $line " mult=[dict get $device fingers] m=[dict get $device fingers]" line
        }
        lappend lines $line
    }
    written $name-[incr ::renamed].spice [join $lines \n]
}

# R16: stage 1 driving a stage 2, measured on the schematic, beside the
# chain's own prediction with stage 2's Miller input through its own pole.
# Stage 1 is simulated from the build's netlist, so its sizes are the
# default file's and only stage 2 is changed.
proc two_stage {name sizes corners} {
    set second [renamed_stage zcd_stage2 $sizes zcd_stage2]
    set bench [text_of [file join $::cases zcd two_stage.sp]]
    set jobs {}
    foreach corner $corners {
        lappend jobs [list [file join $::scratch $name [dict get $::corners $corner process]] \
            [::bitsiz::ngspice::deck $bench -corner [dict get $::corners $corner] \
                -include [list [file join $::netlists zcd_stage1.spice] $second]]]
    }
    set ratios {}
    foreach corner $corners result [::bitsiz::ngspice::run_all $jobs 2] {
        set measured [dict get [::bitsiz::ngspice::require $result {bw1_mhz gain2_db} \
            "two_stage at $corner"] bw1_mhz]
        set points [::bitsiz::zcd::chain_points $sizes [dict get $::corners $corner] \
            $::bitsiz::zcd::bench_reference 0.65 {inp_f 5e-15 inn_f 5e-15} \
            -cells {zcd_stage1 zcd_stage2} -layout 0]
        set predicted [expr {[dict get $points zcd_stage1 bandwidth] / 1e6}]

        # beside it, stage 2's input as a fixed Miller capacitance at its DC gain
        set first [dict get $points zcd_stage1]
        set fixed [dict create c [dict get $points zcd_stage2 input] cgd 0.0 gain 0.0 pole 0.0]
        set static [expr {[::bitsiz::zcd::stage_bandwidth [dict get $first gout] [dict get $first drains] \
            [lrepeat 2 $fixed]] / 1e6}]
        puts [format "%s at %s: stage 1 %.3f MHz predicted, %.3f MHz measured, ratio %.3f;\
            %.3f MHz with a fixed Miller capacitance" $name $corner $predicted $measured \
            [expr {$predicted / $measured}] $static]
        lappend ratios [expr {$predicted / $measured}]
    }
    return $ratios
}

test zcd_sim-1.1 {stage 1's bandwidth driving a small stage 2, within 10 % at tt and slow_hot} -body {
    set small [dict merge $sizes [::bitsiz::data::read_dict [file join $cases sizes small_stage2.tcl]]]
    lmap ratio [two_stage small $small {tt slow_hot}] {expr {abs($ratio - 1) < 0.1}}
} -result {1 1}

test zcd_sim-1.2 {stage 1 driving a full copy of itself, within 10 % at tt} -body {
    set copy $sizes
    dict set copy zcd_stage2 [dict get $sizes zcd_stage1]
    lmap ratio [two_stage copy $copy {tt}] {expr {abs($ratio - 1) < 0.1}}
} -result {1}

# R15: the latch term read at the slope the chain hands it
test zcd_sim-2.1 {5 dB less chain gain raises the predicted dispersion} -body {
    set fit [::bitsiz::latch::read]
    set corner {process ff temp 85 vdd 1.05}
    set dac [::bitsiz::zcd::dac_current $sizes $corner 100e-9]
    set points [::bitsiz::zcd::chain_points $sizes $corner [dict get $dac current] 0.65 \
        [::bitsiz::latch::input $fit $corner]]
    set chain {}
    dict for {cell point} $points {
        lappend chain [dict create av [dict get $point gain] \
            tau [expr {1 / (2 * acos(-1) * [dict get $point bandwidth])}] \
            vsw [dict get $point vsw] vlin [dict get $point vlin]]
    }
    set lower $chain
    lset lower end [dict replace [lindex $chain end] av [expr {[dict get [lindex $chain end] av] / 10 ** 0.25}]]
    set slopes [::bitsiz::delay::log_slopes 339.3 33930 5]
    set before [::bitsiz::zcd::spread $chain $fit $corner $slopes]
    set after [::bitsiz::zcd::spread $lower $fit $corner $slopes]
    puts [format "ff, 85 C: dispersion %.1f ns, %.1f ns with 5 dB less gain (latch %.1f and %.1f ns)" \
        [expr {[dict get $before dispersion] * 1e9}] [expr {[dict get $after dispersion] * 1e9}] \
        [expr {[dict get $before latch_dispersion] * 1e9}] [expr {[dict get $after latch_dispersion] * 1e9}]]
    list [expr {[dict get $after dispersion] > [dict get $before dispersion]}] \
        [expr {[lindex [dict get $after latch_slopes] 0] < [lindex [dict get $before latch_slopes] 0]}]
} -result {1 1}

test zcd_sim-2.2 {a chain that hands the latch a slope outside its fit is refused} -body {
    set fit [::bitsiz::latch::read]
    set corner {process tt temp 27 vdd 1.0}
    set weak [list [dict create av 3 tau 30e-9 vsw 0.5 vlin 0.2]]
    fails_naming {::bitsiz::zcd::spread $weak $fit $corner {339.3 33930}} "outside the latch fit"
} -result fails

# R13: the DAC's top code from the tables against its own bench, at tt
# and at the two sign-off corners where the switches' drop, which the
# model leaves out, is largest
test zcd_sim-3.1 {the DAC's top-code current within 3 % of bias_code on the schematic at tt, slow_cold and fast_slow} -body {
    set signoff [::bitsiz::zcd::signoff_corners [file join $root signoff zcd.limits.toml]]
    lmap name {tt slow_cold fast_slow} {
        set corner [dict get $signoff $name]
        set deck [::bitsiz::ngspice::deck [::bitsiz::ngspice::bench bias_code] -corner $corner \
            -include [list [file join $netlists zcd_bias.spice]]]
        set result [::bitsiz::ngspice::run [file join $scratch bias_code_$name] $deck]
        set measured [dict get [::bitsiz::ngspice::require $result {top_na} "bias_code at $name"] top_na]
        set predicted [expr {[dict get [::bitsiz::zcd::dac_current $sizes $corner 100e-9] current] * 1e9}]
        puts [format "DAC top code at %s: %.1f nA predicted, %.1f nA measured" $name $predicted $measured]
        expr {abs($predicted / $measured - 1) < 0.03}
    }
} -result {1 1 1}

# The sizer holds stage 1's own row with a margin of 0.35 MHz, a tenth of
# the limit, so its prediction of the extracted cell must be that close.
test zcd_sim-3.2 {stage 1's predicted bandwidth within the sizer's 10 % of the extracted cell at slow_hot and slow_fast} -body {
    set case [::bitsiz::data::read_dict [file join $cases zcd stage1_extracted.tcl]]
    set drawn [dict replace $sizes zcd_stage1 [dict get $case sizes]]
    set signoff [::bitsiz::zcd::signoff_corners [file join $root signoff zcd.limits.toml]]
    lmap name {slow_hot slow_fast} {
        set point [::bitsiz::zcd::alone_point $drawn [dict get $signoff $name] [dict get $request vcm_v]]
        set ratio [expr {[dict get $point bandwidth] / 1e6 / [dict get $case bw_mhz $name]}]
        puts [format "stage 1 alone at %s: predicted over extracted bandwidth %.3f" $name $ratio]
        expr {abs($ratio - 1) < 0.1}
    }
} -result {1 1}

# R26: the predictor's low-code ratio of stage 1's loads against one
# simulation of the drawn DAC at code 1, the tail and one side's loads, at
# fs, 85 C, where the loads leak most
test zcd_sim-6.1 {the low-code ratio within 10 % of a simulation on the drawn DAC at fs, 85 C} -body {
    set corner {process fs temp 85 vdd 1.0}
    set tail [dict get $sizes zcd_stage1 tail]
    set load [dict get $sizes zcd_stage1 load]
    set deck [::bitsiz::ngspice::deck [text_of [file join $cases zcd low_code_ratio.sp]] -corner $corner \
        -include [list [file join $netlists zcd_bias.spice]] \
        -params [list tail_l [dict get $tail l_um] tail_w [dict get $tail w_um] \
            tail_fingers [dict get $tail fingers] load_l [dict get $load l_um] \
            load_w [dict get $load w_um] load_fingers [dict get $load fingers]]]
    set figures [::bitsiz::ngspice::require [::bitsiz::ngspice::run [file join $scratch low_code] $deck] \
        {tail_na leak_na} "low_code_ratio.sp"]
    set measured [expr {[dict get $figures leak_na] / ([dict get $figures tail_na] / 2)}]
    set dac [::bitsiz::zcd::dac_current $sizes $corner 100e-9]
    set predicted [::bitsiz::zcd::low_code_ratio $sizes zcd_stage1 $corner \
        [expr {[dict get $dac current] / [dict get $dac units]}] [dict get $request vcm_v]]
    puts [format "stage 1's loads at fs, 85 C: low-code ratio %.3f predicted, %.3f simulated" \
        $predicted $measured]
    expr {abs($predicted / $measured - 1) < 0.1}
} -result 1

# the CMFB reference device's VDS, which the predictor prints but does not
# look up in the tables, against the schematic at tt
test zcd_sim-6.2 {the CMFB reference device's VDS within 5 % of the schematic at tt} -body {
    set corner {process tt temp 27 vdd 1.0}
    set deck [::bitsiz::ngspice::deck [text_of [file join $cases zcd cmfb_ref.sp]] -corner $corner \
        -include [list [file join $netlists zcd_stage1.spice]]]
    set measured [dict get [::bitsiz::ngspice::require [::bitsiz::ngspice::run [file join $scratch cmfb_ref] \
        $deck] {ref_vds_mv} "cmfb_ref.sp"] ref_vds_mv]
    set point [::bitsiz::zcd::stage_point $sizes zcd_stage1 $corner -reference $::bitsiz::zcd::bench_reference]
    set predicted [expr {([dict get $point vp] - [dict get $point vctail]) * 1e3}]
    puts [format "stage 1's CMFB reference VDS at tt: %.1f mV predicted, %.1f mV simulated" $predicted $measured]
    expr {abs($predicted / $measured - 1) < 0.05}
} -result 1

# inputs
# R27: the common-mode loop's margin as the predictor takes it from the
# tables, beside an ngspice loop-gain run of the schematic with the sense
# gates broken out, on the benches' ideal bias line with 5 fF a side
proc broken_stage {} {
    written broken.spice [::bitsiz::zcd::broken_sense [text_of [file join $::netlists zcd_stage1.spice]]]
}

test zcd_sim-7.1 {stage 1's common-mode loop: gain within 1 dB, crossover within 15 % and margin within 10 degrees of ngspice at tt and slow_hot} -body {
    set bench [text_of [file join $cases zcd cm_loop.sp]]
    set stage [broken_stage]
    set jobs {}
    foreach corner {tt slow_hot} {
        lappend jobs [list [file join $scratch cm_loop $corner] \
            [::bitsiz::ngspice::deck $bench -corner [dict get $corners $corner] -include [list $stage]]]
    }
    set verdicts {}
    foreach corner {tt slow_hot} result [::bitsiz::ngspice::run_all $jobs 2] {
        set measured [::bitsiz::ngspice::require $result {dc_db crossover_hz margin_deg} "cm_loop at $corner"]
        set point [::bitsiz::zcd::stage_point $sizes zcd_stage1 [dict get $corners $corner] \
            -reference $::bitsiz::zcd::bench_reference -vcm 0.65 -load_f 0]
        set network [::bitsiz::zcd::cm_network $sizes zcd_stage1 $point 5e-15 \
            [::bitsiz::zcd::comp_f $sizes zcd_stage1]]
        set predicted [::bitsiz::zcd::cm_loop $network]
        puts [format "%s: VP's pole in the network, M6's conductance over VP's capacitance, %.2f MHz" $corner \
            [expr {[dict get $network g_p] / (2 * acos(-1) * [dict get $network c_p]) / 1e6}]]
        set dc [expr {20 * log10([dict get $predicted dc_gain])}]
        puts [format "%s: loop gain %.2f dB predicted, %.2f dB measured; crossover %.2f and %.2f MHz;\
            margin %.1f and %.1f degrees" $corner $dc [dict get $measured dc_db] \
            [expr {[dict get $predicted crossover_hz] / 1e6}] [expr {[dict get $measured crossover_hz] / 1e6}] \
            [dict get $predicted margin_deg] [dict get $measured margin_deg]]
        lappend verdicts [expr {abs($dc - [dict get $measured dc_db]) < 1
            && abs([dict get $predicted crossover_hz] / [dict get $measured crossover_hz] - 1) < 0.15
            && abs([dict get $predicted margin_deg] - [dict get $measured margin_deg]) < 10}]
    }
    set verdicts
} -result {1 1}

test zcd_sim-7.2 {the MIM compensation's value as the kit's model gives it in ngspice, within 0.5 %} -body {
    set comp [::bitsiz::cells::device_size zcd_stage1 cmfb_comp $sizes]
    set deck [::bitsiz::ngspice::deck [join [list "the compensation alone" \
        "Vplate top 0 dc 0 ac 1" \
        "XC1 top 0 sky130_fd_pr__cap_mim_m3_2 W=[dict get $comp w_um] L=[dict get $comp l_um] MF=1 m=1" \
        ".control" "ac lin 1 1meg 1meg" "let c_ff = -imag(i(Vplate)) / (2 * pi * 1e6) * 1e15" \
        "print c_ff" ".endc" ".end"] \n]]
    set result [::bitsiz::ngspice::run [file join $scratch mim] $deck]
    set measured [dict get [::bitsiz::ngspice::require $result c_ff "the MIM run"] c_ff]
    set predicted [expr {[::bitsiz::zcd::comp_f $sizes zcd_stage1] * 1e15}]
    puts [format "compensation: %.2f fF predicted, %.2f fF in ngspice" $predicted $measured]
    expr {abs($predicted / $measured - 1) < 0.005}
} -result 1

test zcd_sim-7.3 {a loop-gain run without the stage prints no margin} -body {
    set bench [text_of [file join $cases zcd cm_loop.sp]]
    set result [::bitsiz::ngspice::run [file join $scratch cm_loop_none] \
        [::bitsiz::ngspice::deck $bench -corner [dict get $corners tt]]]
    dict exists [dict get $result figures] margin_deg
} -result 0

# The issue's failing case 3: stage 1 loaded by a stage of the committed
# stage 2's size, itself followed by stage 3, each stage's common-mode loop
# kicked at balance, and stage 1 held past balance in the chain
test zcd_sim-7.4 {the committed stages hold still in a chain after a common-mode kick, and stage 1 past balance, at tt, fast_hot and slow_fast} -body {
    set bench [text_of [file join $cases zcd chain_kick.sp]]
    set stages [list [file join $netlists zcd_stage1.spice] [renamed_stage zcd_stage2 $sizes zcd_stage2] \
        [renamed_stage zcd_stage3 $sizes zcd_stage3] [file join $netlists zcd_bias.spice]]
    set runs {
        tt {process tt temp 27 vdd 1.0}
        fast_hot {process ff temp 85 vdd 1.05}
        slow_fast {process fs temp 27 vdd 1.0}
    }
    set jobs {}
    foreach {name corner} $runs {
        foreach {case params} {kick {od 0 kick 10n} held {od 0.05 kick 0}} {
            lappend jobs [list [file join $scratch chain $name-$case] \
                [::bitsiz::ngspice::deck $bench -corner $corner -params $params -include $stages]]
        }
    }
    set verdicts {}
    set k 0
    foreach result [::bitsiz::ngspice::run_all $jobs 2] {
        set name [lindex $runs [expr {2 * ($k / 2)}]]
        set case [lindex {kick held} [expr {$k % 2}]]
        set swings [::bitsiz::ngspice::require $result {swing1_mv swing2_mv swing3_mv} "chain_kick $name $case"]
        puts [format "%s, %s: common-mode swing over the last 5 us %.4f, %.4f and %.4f mV" $name $case \
            [dict get $swings swing1_mv] [dict get $swings swing2_mv] [dict get $swings swing3_mv]]
        if {$case eq "kick"} {
            lappend verdicts [expr {max([dict get $swings swing1_mv], [dict get $swings swing2_mv],
                [dict get $swings swing3_mv]) < 1}]
        } else {
            lappend verdicts [expr {[dict get $swings swing1_mv] < 1}]
        }
        incr k
    }
    set verdicts
} -result {1 1 1 1 1 1}

test zcd_sim-4.1 {a missing fit fails and names the file} -body {
    fails_naming {::bitsiz::zcd::predict $sizes $request -fit [file join $scratch none.tcl]} \
        [file join $scratch none.tcl]
} -result fails

test zcd_sim-4.2 {a fit without the crossing corners fails and names the file} -body {
    set text [text_of $::bitsiz::latch::path]
    set kept {}
    foreach line [split $text \n] {
        if {![regexp {process f[fs] temp 85 vdd 0.95 } $line]} {
            lappend kept $line
        }
    }
    set path [written short_fit.tcl [join $kept \n]]
    fails_naming {::bitsiz::zcd::predict $sizes $request -fit $path} $path
} -result fails

test zcd_sim-4.3 {a missing coefficient file fails and names the file} -body {
    fails_naming {::bitsiz::zcd::predict $sizes $request -mismatch [file join $scratch none.tcl]} \
        [file join $scratch none.tcl]
} -result fails

test zcd_sim-4.4 {a garbled coefficient file fails and names the file} -body {
    set path [written garbled_mismatch.tcl "[text_of $::bitsiz::mismatch::path]\{"]
    fails_naming {::bitsiz::zcd::predict $sizes $request -mismatch $path} $path
} -result fails

# a table folder of links to the build's tables at tt, 27 C, with stage 1's
# stage 1's pair table left out or garbled in one row
proc table_folder {name change} {
    set folder [file join $::scratch $name]
    set source [file join $::bitsiz::gmid::directory tt 27]
    set pair [dict get $::sizes zcd_stage1 pair]
    set pair [file tail [::bitsiz::gmid::path tt 27 nfet_01v8_lvt [dict get $pair l_um] [dict get $pair w_um]]]
    file mkdir [file join $folder tt 27]
    foreach path [glob -directory $source *.tsv] {
        set target [file join $folder tt 27 [file tail $path]]
        if {[file tail $path] ne $pair} {
            file link -symbolic $target $path
        } elseif {$change eq "garbled"} {
            set lines [split [text_of $path] \n]
            set channel [open $target w]
            puts -nonewline $channel [join [lreplace $lines 40 40 "0.1\t0.2\tgarbled"] \n]
            close $channel
        }
    }
    return [file join $folder tt 27 $pair]
}

proc predicted_with_tables {folder} {
    set saved $::bitsiz::gmid::directory
    set ::bitsiz::gmid::directory $folder
    set ::bitsiz::gmid::cache [dict create]
    set outcome [catch {::bitsiz::zcd::predict $::sizes $::request -corners {{process tt temp 27 vdd 1.0}}} message]
    set ::bitsiz::gmid::directory $saved
    set ::bitsiz::gmid::cache [dict create]
    list $outcome $message
}

test zcd_sim-4.5 {a missing table fails and names the file} -body {
    set table [table_folder missing missing]
    lassign [predicted_with_tables [file dirname [file dirname [file dirname $table]]]] outcome message
    list $outcome [expr {[string first $table $message] >= 0}]
} -result {1 1}

test zcd_sim-4.6 {a garbled table fails and names the file} -body {
    set table [table_folder garbled garbled]
    lassign [predicted_with_tables [file dirname [file dirname [file dirname $table]]]] outcome message
    list $outcome [expr {[string first $table $message] >= 0}]
} -result {1 1}

test zcd_sim-4.7 {a sizes file without a stage fails and names the stage} -body {
    set broken [dict remove $sizes zcd_stage3]
    fails_naming {::bitsiz::zcd::predict $broken $request -corners {{process tt temp 27 vdd 1.0}}} \
        "zcd_stage3"
} -result fails

# R2: a short pair at slow cold leaves its tail no room at all
test zcd_sim-4.8 {a 1 x 0.15 um pair cannot be evaluated at ss, -40 C, and the error names the corner} -body {
    set short $sizes
    dict set short zcd_stage3 pair {model nfet_01v8_lvt w_um 1 l_um 0.15 fingers 1}
    set outcome [catch {::bitsiz::zcd::predict $short $request -corners {{process ss temp -40 vdd 0.95}}} message]
    list $outcome [string match "at ss -40 C 0.95 V: zcd_stage3: *" $message]
} -result {1 1}

# R20: the stage's tail keeps four thermal voltages and 30 mV, the CMFB
# tail four thermal voltages, both at -40 C where they are 80 mV
test zcd_sim-4.9 {the tail's headroom counts 30 mV more than the CMFB tail's} -body {
    set corner {process ss temp -40 vdd 0.95}
    set point [::bitsiz::zcd::stage_point $sizes zcd_stage1 $corner -reference $::bitsiz::zcd::bench_reference]
    set vt [::bitsiz::gmid::thermal_voltage -40]
    list [expr {abs([dict get $point tail_headroom] - ([dict get $point vtail] - 4 * $vt - 0.03)) < 1e-12}] \
        [expr {abs([dict get $point cmfb_headroom] - ([dict get $point vctail] - 4 * $vt)) < 1e-12}] \
        [expr {abs(4 * $vt - 0.0803) < 0.0005}]
} -result {1 1 1}

# the command on the default sizes
test zcd_sim-5.1 {bitsiz predict prints the worst corner of every constraint and writes its file} -body {
    set output [file join $scratch predicted.tcl]
    set printed [exec [info nameofexecutable] [file join $root bin bitsiz] predict --output $output]
    set prediction [::bitsiz::data::read_dict $output]
    set named {}
    foreach constraint {gain bandwidth dispersion current offset headroom low_code area} {
        lappend named [regexp -line "^$constraint +\\S" $printed]
    }
    list $named [dict size [dict get $prediction corners]] [string match "# written by bitsiz predict*" \
        [lindex [split [text_of $output] \n] 0]]
} -result {{1 1 1 1 1 1 1 1} 17 1}

file delete -force $scratch
cleanupTests
