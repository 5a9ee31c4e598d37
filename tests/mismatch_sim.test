package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require bitsiz
namespace path ::bitsiz::mismatch

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bitsiz-mismatch-sim-[pid]]
file delete -force $scratch
file mkdir $scratch

# a third of the product's count, to keep the suite short
set count 100

proc fails_naming {script word} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    expr {[string first $word $message] >= 0 ? 1 : $message}
}

proc built {} {
    global built scratch count
    if {![info exists built]} {
        set built [::bitsiz::mismatch::read [build -directory [file join $scratch on] -count $count]]
    }
    return $built
}

# The kit's single-device sigma is its matching constant over sqrt(W L),
# so the pair coefficient is sqrt(2) times the constant, at every length.
proc kit_avt {device} {
    set path [file join [file dirname [::bitsiz::ngspice::library_path]] continuous models_global.spice]
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    if {![regexp "sw_mm_vth0_sky130_fd_pr__${device}\\s*=\\s*(\\S+)" $text -> constant]} {
        error "no matching constant of $device in $path"
    }
    expr {sqrt(2.0) * $constant * 1e3}
}

# Pairs of diode-connected instances, each side fed the same current, in a
# deck of their own with a seed of their own: the spread of the threshold
# difference and of the gate voltage difference, which is the pair's offset.
proc pairs {device w l pairs current seed} {
    set lines [list "bitsiz mismatch pairs, $device $w/$l"]
    foreach line [::bitsiz::ngspice::models tt] {
        if {[regexp -nocase {^\.param\s+MC_MM_SWITCH} $line]} {
            set line ".param MC_MM_SWITCH=1"
        }
        lappend lines $line
    }
    lappend lines ".option seed=$seed" ".temp 27"
    set prints {}
    for {set k 1} {$k <= $pairs} {incr k} {
        foreach side {a b} {
            set feed [expr {[string match n* $device] ? "0 d$side$k" : "d$side$k 0"}]
            lappend lines "i$side$k $feed $current" \
                "x$side$k d$side$k d$side$k 0 0 sky130_fd_pr__$device l=$l w=$w nf=1"
            lappend prints "print d$side$k"
        }
    }
    lappend lines ".control" "op" "show m : vth id gm" {*}$prints ".endc" ".end"
    set result [::bitsiz::ngspice::run [file join $::scratch pairs] "[join $lines \n]\n"]
    ::bitsiz::ngspice::require $result {da1 db1} "pairs deck"
    set figures [listed [dict get $result output]]
    set gates [dict get $result figures]
    set thresholds {}
    set offsets {}
    set gmids {}
    for {set k 1} {$k <= $pairs} {incr k} {
        lassign [instance $figures xa$k] vt_a id_a gm_a
        lassign [instance $figures xb$k] vt_b id_b gm_b
        lappend thresholds [expr {$vt_a - $vt_b}]
        lappend offsets [expr {abs([dict get $gates da$k]) - abs([dict get $gates db$k])}]
        lappend gmids [expr {$gm_a / $id_a}] [expr {$gm_b / $id_b}]
    }
    dict create vt_v [deviation $thresholds] offset_v [deviation $offsets] gmid [mean $gmids] \
        ratio [expr {[deviation $offsets] / [deviation $thresholds]}]
}

test mismatch_sim-1.1 {nfet_01v8_lvt A_VT lies between 1 and 10 mV um at every length} -body {
    set data [built]
    set outside {}
    foreach l [lengths nfet_01v8_lvt] {
        set figures [coefficients $data nfet_01v8_lvt $l]
        dict with figures {}
        puts [format "nfet_01v8_lvt L %s um: A_VT %.2f +- %.2f mV um, A_beta %.3f +- %.3f %% um" \
            $l $avt_mv_um $avt_se $abeta_pct_um $abeta_se]
        if {$avt_mv_um < 1 || $avt_mv_um > 10} {
            lappend outside $l
        }
    }
    set outside
} -result {}

# four standard errors are 28 % at this count, under the factor of sqrt(2)
# between a single device's sigma and a pair's
test mismatch_sim-1.2 {A_VT against sqrt(2) times the kit's matching constant, within 4 standard errors} -body {
    set data [built]
    set worst {}
    foreach device $::bitsiz::mismatch::devices {
        set hand [kit_avt $device]
        foreach l [lengths $device] {
            set figures [coefficients $data $device $l]
            set distance [expr {abs([dict get $figures avt_mv_um] - $hand) / [dict get $figures avt_se]}]
            lappend worst [list $distance "$device L $l um"]
        }
        puts [format "%s: kit %.3f mV um" $device $hand]
    }
    lassign [::bitsiz::gmid::greatest $worst] distance where
    puts [format "farthest from the kit: %s, %.2f standard errors" $where $distance]
    expr {$distance < 4}
} -result 1

test mismatch_sim-1.3 {the build reads back with its count, seed and width} -body {
    set data [built]
    list [dict get $data count] [dict get $data seed] [dict get $data w_um] [dict get $data kind]
} -result [list $count 1 1 {bitsiz mismatch 1}]

test mismatch_sim-2.1 {with MC_MM_SWITCH=0 every instance is equal and the build fails} -body {
    fails_naming {build -directory [file join $scratch off] -count 5 -switch 0} "no spread in VT"
} -result 1

# The offset of a pair at equal currents is dVT - (dbeta/beta) / (gm/ID),
# whose sigma follows from pair_sigma and the shares' correlation.
proc offset_sigma {sigma gmid} {
    dict with sigma {}
    set share [expr {$beta / $gmid}]
    expr {sqrt($vt_v ** 2 + $share ** 2 - 2 * $correlation * $vt_v * $share)}
}

# The tolerance is three standard errors of the ratio of two sigmas, one
# from 400 pairs and one from the coefficient's own count: 24 %.
test mismatch_sim-3.1 {400 pairs of nfet_01v8_lvt 1/0.5 against pair_sigma} -body {
    set pairs 400
    set measured [pairs nfet_01v8_lvt 1 0.5 $pairs 23u 2]
    set sigma [pair_sigma [built] nfet_01v8_lvt 1 0.5 1]
    set predicted [offset_sigma $sigma [dict get $measured gmid]]
    set tolerance [expr {3 * sqrt(1.0 / (2 * ($pairs - 1)) + 1.0 / (2 * ($::count - 1)))}]
    set threshold_ratio [expr {[dict get $measured vt_v] / [dict get $sigma vt_v]}]
    set offset_ratio [expr {[dict get $measured offset_v] / $predicted}]
    puts [format "nfet pairs: sigma of the VT difference %.3f mV, pair_sigma %.3f mV, ratio %.3f" \
        [expr {[dict get $measured vt_v] * 1e3}] [expr {[dict get $sigma vt_v] * 1e3}] $threshold_ratio]
    puts [format "nfet pairs: sigma of the offset at 23 uA %.3f mV, predicted %.3f mV at gm/ID %.2f,\
        ratio %.3f, tolerance %.1f %%" [expr {[dict get $measured offset_v] * 1e3}] \
        [expr {$predicted * 1e3}] [dict get $measured gmid] $offset_ratio [expr {$tolerance * 100}]]
    list [expr {abs($threshold_ratio - 1) < $tolerance}] [expr {abs($offset_ratio - 1) < $tolerance}]
} -result {1 1}

# Offset over threshold difference of the same pairs is free of most of
# the sampling error, so 5 % is held. The beta share of pfet_01v8_lvt is
# large and moves with VT, so it takes a fifth off the offset, where a sum
# of squares would add to it.
test mismatch_sim-3.2 {offset over VT difference of 200 pfet_01v8_lvt 1/1 pairs, within 5 %} -body {
    set measured [pairs pfet_01v8_lvt 1 1 200 1.8u 3]
    set sigma [pair_sigma [built] pfet_01v8_lvt 1 1 1]
    set gmid [dict get $measured gmid]
    set predicted [expr {[offset_sigma $sigma $gmid] / [dict get $sigma vt_v]}]
    set squares [expr {hypot(1, [dict get $sigma beta] / $gmid / [dict get $sigma vt_v])}]
    puts [format "pfet pairs at 1.8 uA, gm/ID %.2f: offset over VT difference %.3f, predicted %.3f,\
        %.3f by a sum of squares" $gmid [dict get $measured ratio] $predicted $squares]
    list [expr {abs([dict get $measured ratio] / $predicted - 1) < 0.05}] [expr {$squares > 1}]
} -result {1 1}

file delete -force $scratch
cleanupTests
