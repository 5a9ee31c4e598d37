package require tcltest
namespace import ::tcltest::*
configure {*}$argv

# These cases run `bitsiz size` itself on the built tables, the latch fit
# and the mismatch coefficients, with small search counts.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
lappend auto_path [file join $root lib]
package require bitsiz

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bitsiz-size-sim-[pid]]
file delete -force $scratch
file mkdir $scratch

proc text_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the sizer as a command, status and output
proc bitsiz {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root bin bitsiz] {*}$args 2>@1} output]
    list $status $output
}

# a small search: the present chain and one seeded start, two moves each
set small {--starts 1 --moves 2 --finalists 1 --rounds 0 --best 1}

test size_sim-1.1 {the same request and seed give the same bytes, two runs side by side} -body {
    set runs {}
    foreach name {first second} {
        set output [file join $scratch $name]
        lappend runs [open |[list [info nameofexecutable] [file join $root bin bitsiz] size \
            {*}$small --seed 3 --output $output 2>@1] r]
    }
    set statuses {}
    foreach channel $runs {
        read $channel
        lappend statuses [catch {close $channel}]
    }
    set same {}
    foreach name {sizes.tcl predicted.tcl} {
        lappend same [expr {[text_of [file join $scratch first $name]]
            eq [text_of [file join $scratch second $name]]}]
    }
    list $statuses $same
} -result {{0 0} {1 1}}

test size_sim-1.2 {the written files name their generator and hold every cell and every corner} -body {
    set sizes [::bitsiz::cells::read_sizes [file join $scratch first sizes.tcl]]
    set predicted [::bitsiz::data::read_dict [file join $scratch first predicted.tcl]]
    foreach cell [::bitsiz::cells::names] {
        ::bitsiz::cells::devices $cell $sizes
    }
    list [string match "# written by bitsiz size from zcd.tcl, seed 3*" \
            [lindex [split [text_of [file join $scratch first sizes.tcl]] \n] 0]] \
        [lsort [dict keys $sizes]] [dict size [dict get $predicted corners]] \
        [dict size [dict get $predicted faults stage2_tail]] \
        [expr {[dict get $predicted choice zcd_stage2 tail_fingers] % 4}]
} -result {1 {zcd_bias zcd_latch zcd_stage1 zcd_stage2 zcd_stage3} 17 17 0}

test size_sim-1.3 {the fault's prediction is made on the patched geometry} -body {
    set sizes [::bitsiz::cells::read_sizes [file join $scratch first sizes.tcl]]
    set predicted [::bitsiz::data::read_dict [file join $scratch first predicted.tcl]]
    set label "tt 27 C 1.0 V"
    set fault [dict get $predicted faults stage2_tail $label]
    list [expr {[dict get $fault stage2_tail_fingers] * 4 == [dict get $sizes zcd_stage2 tail fingers]}] \
        [expr {[dict get $fault stage2_itail_ua]
            < 0.35 * [dict get $predicted corners $label stages zcd_stage2 itail_ua]}] \
        [expr {[dict get $fault stage2_bw_mhz] < [dict get $predicted corners $label stages zcd_stage2 bw_mhz]}]
} -result {1 1 1}

test size_sim-2.1 {a request that no candidate can meet is refused, naming the key, and nothing is written} -body {
    set text [string map {"current_ua 5" "current_ua 1"} [text_of [file join $root specs zcd.tcl]]]
    set path [file join $scratch starved.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set output [file join $scratch starved]
    lassign [bitsiz size --request $path --starts 0 --moves 1 --finalists 1 --rounds 0 \
        --output $output] status message
    list $status [regexp {bitsiz size: no candidate meets current \(current_ua\): the best gives [0-9.]+ uA at} \
        $message] [file exists $output]
} -result {1 1 0}

test size_sim-3.1 {a missing latch fit fails, naming it, before any search} -body {
    lassign [bitsiz size --fit [file join $scratch absent_fit.tcl] --output [file join $scratch nofit]] \
        status message
    list $status [string match "*no latch fit*absent_fit.tcl*" $message] \
        [file exists [file join $scratch nofit]]
} -result {1 1 0}

test size_sim-3.2 {a missing recomputation fails, naming it} -body {
    lassign [bitsiz size --recompute [file join $scratch absent_recompute.tcl] \
        --output [file join $scratch norecompute]] status message
    list $status [string match "*cannot read*absent_recompute.tcl*" $message]
} -result {1 1}

test size_sim-3.3 {missing mismatch coefficients fail, naming them} -body {
    lassign [bitsiz size --mismatch [file join $scratch absent_mismatch.tcl] \
        --output [file join $scratch nomismatch]] status message
    list $status [string match "*absent_mismatch.tcl*" $message]
} -result {1 1}

test size_sim-3.4 {missing tables fail, naming their index} -body {
    lassign [bitsiz size --tables [file join $scratch notables] --output [file join $scratch notables_out]] \
        status message
    list $status [string match "*no gm/ID tables*notables*index.tcl*" $message]
} -result {1 1}

test size_sim-3.5 {a garbled request fails and names the key} -body {
    set text [string map {"current_ua 5" "current_ua five"} [text_of [file join $root specs zcd.tcl]]]
    set path [file join $scratch garbled.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    lassign [bitsiz size --request $path --output [file join $scratch garbled]] status message
    list $status [string match "*current_ua*" $message] [file exists [file join $scratch garbled]]
} -result {1 1 0}

# the quick screen's claim: over some of the corners a candidate can only
# miss less than over all, so a move that loses there would lose in full
test size_sim-4.1 {a quick screen never ranks a candidate worse than its screen at every table corner} -body {
    set request [::bitsiz::spec::read [file join $root specs zcd.tcl]]
    set context [::bitsiz::size::context $request]
    set state 11
    set worse {}
    set evaluated 0
    set labels [::bitsiz::size::labels [dict get $context corners]]
    set present [dict create]
    foreach cell $::bitsiz::zcd::stages {
        dict set present $cell $::bitsiz::size::present
    }
    set chosen [dict get [::bitsiz::data::read_dict [file join $root designs zcd predicted.tcl]] choice]
    foreach candidate [list $present $chosen [::bitsiz::size::neighbour state $chosen]] {
        set whole [::bitsiz::size::evaluate $candidate $context]
        if {[dict exists $whole rows]} {
            incr evaluated
        }
        set some [list [lindex $labels [::bitsiz::size::draw state 15]] [lindex $labels [::bitsiz::size::draw state 15]]]
        set quick [::bitsiz::size::evaluate $candidate $context 0 $some]
        if {[::bitsiz::size::better $whole $quick]} {
            lappend worse [list $candidate [dict get $quick rank] [dict get $whole rank]]
        }
    }
    list $worse [expr {$evaluated >= 2}]
} -result {{} 1}

# a screen that meets the rest takes the dispersion at the deciding
# corners, and one with no deciding corner has not met it
test size_sim-4.2 {a screen without deciding corners leaves the dispersion unmet, and with one judges it} -body {
    set request [::bitsiz::spec::read [file join $root specs zcd.tcl]]
    set context [::bitsiz::size::context $request]
    # the committed chain's tails fall a few millivolts short of the headroom rule at fs, -40 C,
    # so the common mode is raised with the rest
    foreach {key value} {gain_db {min 20 stretch 80} stage_bandwidth_mhz 0.1 current_ua 20 offset_sigma_mv 50
            area_um2 5000 vcm_v 0.7} {
        dict set context request $key $value
    }
    dict set context margins [dict map {key value} [dict get $context margins] {expr 0}]
    set chosen [dict get [::bitsiz::data::read_dict [file join $root designs zcd predicted.tcl]] choice]
    set without [::bitsiz::size::evaluate $chosen $context]
    dict set context deciding [list "tt 27 C 1.0 V"]
    set with [::bitsiz::size::evaluate $chosen $context]
    list [dict exists $without problem] [lrange [dict get $without rank] 0 2] \
        [lrange [dict get $with rank] 0 1] [expr {[lindex [dict get $with rank] 2] > 0}] \
        [llength [lmap row [dict get $with rows] {expr {[dict get $row constraint] eq "dispersion" ? 1 : [continue]}}]]
} -result {0 {0.0 0.0 Inf} {0.0 0.0} 1 1}

file delete -force $scratch
cleanupTests
