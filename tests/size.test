package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require bitsiz

proc fails_naming {script fragment} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    expr {[string first $fragment $message] >= 0 ? "fails" : "wrong error: $message"}
}

# a row of the predictor's checks, as few keys as shortfall and refusal read
proc row {constraint slack {crossing 0} {corner "tt 27 C 1.0 V"}} {
    dict create constraint $constraint corner $corner crossing $crossing value 1.0 bound 1.0 \
        margin 0.0 unit u sense min what x slack $slack
}

proc ranked {name rank} {
    dict create candidate $name rank $rank
}

# one finger of the bias diode, the unit of every tail
set unit [dict get [::bitsiz::cells::designed_sizes] zcd_bias diode]

# the devices of a stage from its variables

test size-1.1 {stage 1 as first drawn, with loads long enough for the low codes, is one candidate, device for device} -body {
    set devices [::bitsiz::size::stage_devices $::bitsiz::size::present $::unit]
    list [dict get $devices pair] [dict get $devices tail] [dict get $devices load] \
        [dict get $devices cmfb_load] [dict get $devices cmfb_tail]
} -result {{model nfet_01v8_lvt w_um 7 l_um 0.18 fingers 4} {model nfet_01v8_lvt w_um 1 l_um 2 fingers 4} {model pfet_01v8_lvt w_um 1 l_um 4 fingers 4} {model pfet_01v8_lvt w_um 1 l_um 4 fingers 1} {model nfet_01v8_lvt w_um 1 l_um 2 fingers 1}}

test size-1.2 {the CMFB tail is a quarter of the tail, at least one finger, and each load finger carries its current} -body {
    lmap fingers {1 2 3 4 6 8} {
        set devices [::bitsiz::size::stage_devices [dict replace $::bitsiz::size::present tail_fingers $fingers] $::unit]
        list $fingers [dict get $devices cmfb_tail fingers] [dict get $devices load fingers]
    }
} -result {{1 1 1} {2 1 2} {3 1 3} {4 1 4} {6 1 6} {8 2 4}}

test size-1.3 {a tail that is not whole CMFB tails fails} -body {
    fails_naming {::bitsiz::size::stage_devices [dict replace $::bitsiz::size::present tail_fingers 9] $::unit} \
        "not a whole number of CMFB tails"
} -result fails

test size-1.4 {a choice without one of the variables fails and names it} -body {
    fails_naming {::bitsiz::size::stage_devices [dict remove $::bitsiz::size::present load_l] $::unit} "no load_l"
} -result fails

test size-1.5 {a garbled tail count fails} -body {
    fails_naming {::bitsiz::size::stage_devices [dict replace $::bitsiz::size::present tail_fingers four] $::unit} \
        "not a positive integer"
} -result fails

test size-1.6 {stage 2's tail is four or eight fingers; other stages' pairs are even; no stage chooses its tail's length} -body {
    list [dict get [::bitsiz::size::space zcd_stage2] tail_fingers] \
        [dict get [::bitsiz::size::space zcd_stage1] pair_fingers] \
        [dict exists [::bitsiz::size::space zcd_stage3] tail_l]
} -result {{4 8} {2 4 6 8} 0}

test size-1.9 {both tails take the bias diode's unit, whatever it is} -body {
    set devices [::bitsiz::size::stage_devices $::bitsiz::size::present \
        {model nfet_01v8_lvt w_um 5 l_um 1 fingers 1}]
    list [dict get $devices tail] [dict get $devices cmfb_tail] $::unit
} -result {{model nfet_01v8_lvt w_um 5 l_um 1 fingers 4} {model nfet_01v8_lvt w_um 5 l_um 1 fingers 1} {model nfet_01v8_lvt w_um 1 l_um 2 fingers 1}}

test size-1.10 {a tail unit without its length fails and names it} -body {
    fails_naming {::bitsiz::size::stage_devices $::bitsiz::size::present {model nfet_01v8_lvt w_um 1 fingers 1}} \
        "has no l_um"
} -result fails

test size-1.8 {stage 1's ranges are those its generator draws, within the others'} -body {
    set inside 1
    dict for {key values} [::bitsiz::size::space zcd_stage1] {
        foreach value $values {
            if {[lsearch -exact [dict get [::bitsiz::size::space zcd_stage3] $key] $value] < 0} {
                set inside 0
            }
        }
    }
    list $inside [dict get [::bitsiz::size::space zcd_stage1] tail_fingers] \
        [dict get [::bitsiz::size::space zcd_stage1] load_l]
} -result {1 {4 8} {1 1.5 2 4}}

test size-1.7 {every value of the space is one the tables and the cell checks accept} -body {
    set bad {}
    foreach cell $::bitsiz::zcd::stages {
        dict for {key values} [::bitsiz::size::space $cell] {
            foreach value $values {
                set devices [::bitsiz::size::stage_devices [dict replace $::bitsiz::size::present $key $value] $::unit]
                if {[catch {::bitsiz::cells::devices $cell [dict create $cell $devices]} problem]} {
                    lappend bad "$cell $key $value: $problem"
                }
            }
        }
    }
    set bad
} -result {}

# the tail-quarter fault's geometry (R17)

test size-2.1 {quartering keeps whole fingers of the same device} -body {
    set sizes [dict create zcd_stage2 [::bitsiz::size::stage_devices \
        [dict replace $::bitsiz::size::present tail_fingers 8] $::unit]]
    dict get [::bitsiz::size::quartered $sizes] zcd_stage2 tail
} -result {model nfet_01v8_lvt w_um 1 l_um 2 fingers 2}

test size-2.2 {a tail that is not a multiple of four cannot be quartered} -body {
    set sizes [dict create zcd_stage2 [::bitsiz::size::stage_devices \
        [dict replace $::bitsiz::size::present tail_fingers 6] $::unit]]
    fails_naming {::bitsiz::size::quartered $sizes} "cannot be quartered"
} -result fails

# the ranking that picks the best candidate

test size-3.1 {the lesser shortfall wins, candidates in either order} -body {
    set a [ranked a {0.0 1.5 Inf 0.0 1900}]
    set b [ranked b {0.0 2.5 Inf 0.0 1800}]
    list [dict get [::bitsiz::size::best [list $a $b]] candidate] \
        [dict get [::bitsiz::size::best [list $b $a]] candidate]
} -result {a a}

test size-3.2 {among candidates that meet every constraint the least area wins, either order} -body {
    set a [ranked a {0.0 0.0 0.0 0.0 1900}]
    set b [ranked b {0.0 0.0 0.0 0.0 1800}]
    list [dict get [::bitsiz::size::best [list $a $b]] candidate] \
        [dict get [::bitsiz::size::best [list $b $a]] candidate]
} -result {b b}

test size-3.3 {a candidate that meets the crossings wins over one that does not, either order} -body {
    set a [ranked a {0.0 0.0 0.0 0.5 1700}]
    set b [ranked b {0.0 0.0 0.0 0.0 1800}]
    list [dict get [::bitsiz::size::best [list $a $b]] candidate] \
        [dict get [::bitsiz::size::best [list $b $a]] candidate]
} -result {b b}

test size-3.4 {the circuit's own constraints come before the chain's bandwidth, either order} -body {
    set a [ranked a {0.1 0.0 0.0 0.0 1700}]
    set b [ranked b {0.0 30.0 0.0 0.0 1800}]
    list [dict get [::bitsiz::size::best [list $a $b]] candidate] \
        [dict get [::bitsiz::size::best [list $b $a]] candidate]
} -result {b b}

test size-3.5 {a candidate that cannot be evaluated ranks after every other} -body {
    set a [ranked a {Inf Inf Inf Inf Inf}]
    set b [ranked b {40.0 30.0 Inf 0.0 2400}]
    list [dict get [::bitsiz::size::best [list $a $b]] candidate] \
        [dict get [::bitsiz::size::best [list $b $a]] candidate]
} -result {b b}

test size-3.6 {of equal candidates the first is kept} -body {
    set a [ranked a {0.0 0.0 0.0 0.0 1800}]
    set b [ranked b {0.0 0.0 0.0 0.0 1800}]
    list [dict get [::bitsiz::size::best [list $a $b]] candidate] \
        [dict get [::bitsiz::size::best [list $b $a]] candidate]
} -result {a b}

test size-3.7 {the finalists' order puts the better first, either order} -body {
    set a [ranked a {0.0 1.0 Inf 0.0 1800}]
    set b [ranked b {0.0 2.0 Inf 0.0 1700}]
    list [lmap e [lsort -command ::bitsiz::size::order [list $a $b]] {dict get $e candidate}] \
        [lmap e [lsort -command ::bitsiz::size::order [list $b $a]] {dict get $e candidate}]
} -result {{a b} {a b}}

# shortfall, part by part

test size-4.1 {a row just inside its bound adds nothing, just past it adds its shortfall} -body {
    list [::bitsiz::size::shortfall [list [row current 0.0] [row current 1e-9]]] \
        [::bitsiz::size::shortfall [list [row current -0.05]]]
} -result {{0.0 0.0 0.0 0.0} {0.5 0.0 0.0 0.0}}

test size-4.2 {bandwidth, dispersion and the crossings each count apart} -body {
    ::bitsiz::size::shortfall [list [row bandwidth -0.2] [row dispersion -4.0] [row headroom -10.0] \
        [row bandwidth -0.5 1]]
} -result {2.0 2.0 2.0 5.0}

test size-4.9 {a whole-number slack counts its fraction of a unit, in the shortfall and in the refusal} -body {
    list [::bitsiz::size::shortfall [list [row headroom -1]]] \
        [dict get [::bitsiz::size::deciding_row [list [row area -1]]] constraint]
} -result {{0.2 0.0 0.0 0.0} area}

test size-4.3 {a row of an unknown constraint fails} -body {
    fails_naming {::bitsiz::size::shortfall [list [row noise -1.0]]} "noise"
} -result fails

test size-4.4 {the refusal names the first part that falls short, not the largest number} -body {
    set rows [list [row bandwidth -3.0 0 "ss -40 C 0.95 V"] [row current -0.2 0 "ff 85 C 1.05 V"]]
    dict get [::bitsiz::size::deciding_row $rows] constraint
} -result current

test size-4.5 {within a part the row furthest short decides, either order} -body {
    set x [row current -0.2 0 "ff 85 C 1.05 V"]
    set y [row headroom -20.0 0 "fs -40 C 1.0 V"]
    list [dict get [::bitsiz::size::deciding_row [list $x $y]] constraint] \
        [dict get [::bitsiz::size::deciding_row [list $y $x]] constraint]
} -result {headroom headroom}

test size-4.6 {a refusal names the request's key, the corner and the best figure} -body {
    set evaluation [dict create rows [list [dict create constraint current corner "ff 85 C 1.05 V" \
        crossing 0 value 5.37 bound 5 margin 0.5 unit uA sense max what block slack -0.87]]]
    ::bitsiz::size::refusal $evaluation
} -result {no candidate meets current (current_ua): the best gives 5.37 uA at ff 85 C 1.05 V, against at most 4.5 uA (the limit 5 uA with a margin of 0.5)}

test size-4.8 {every constraint of the predictor has a request key for a refusal to name} -body {
    set request [::bitsiz::spec::read [file join $root specs zcd.tcl]]
    lmap constraint [::bitsiz::zcd::constraints $request $::bitsiz::zcd::margins] {
        set name [lindex $constraint 0]
        set evaluation [dict create rows [list [dict create constraint $name corner "tt 27 C 1.0 V" \
            crossing 0 value 1 bound 2 margin 0 unit u sense min what x slack -1]]]
        regexp -inline {^no candidate meets \S+ \(([^)]+)\)} [::bitsiz::size::refusal $evaluation]
    }
} -result {{{no candidate meets gain (gain_db.min)} gain_db.min} {{no candidate meets bandwidth (stage_bandwidth_mhz)} stage_bandwidth_mhz} {{no candidate meets stage1_alone (stage_bandwidth_mhz)} stage_bandwidth_mhz} {{no candidate meets dispersion (dispersion_ns)} dispersion_ns} {{no candidate meets current (current_ua)} current_ua} {{no candidate meets offset (offset_sigma_mv)} offset_sigma_mv} {{no candidate meets headroom (vcm_v and supply_v.low)} {vcm_v and supply_v.low}} {{no candidate meets low_code (bias.bits)} bias.bits} {{no candidate meets cm_margin (the stage's own CMFB)} {the stage's own CMFB}} {{no candidate meets area (area_um2)} area_um2}}

test size-4.7 {every row met decides nothing} -body {
    ::bitsiz::size::deciding_row [list [row current 0.1] [row bandwidth -1.0 1]]
} -result {}

# seeded draws and moves

test size-5.1 {the same seed gives the same draws, another seed others} -body {
    set one 1
    set again 1
    set other 2
    set a [lmap k {1 2 3 4 5 6} {::bitsiz::size::draw one 1000}]
    set b [lmap k {1 2 3 4 5 6} {::bitsiz::size::draw again 1000}]
    set c [lmap k {1 2 3 4 5 6} {::bitsiz::size::draw other 1000}]
    list [expr {$a eq $b}] [expr {$a eq $c}]
} -result {1 0}

test size-5.2 {a move changes one variable of one stage to a neighbouring value of its range} -body {
    set state 7
    set candidate [dict create zcd_stage1 $::bitsiz::size::present zcd_stage2 $::bitsiz::size::present \
        zcd_stage3 $::bitsiz::size::present]
    set bad {}
    set single 0
    for {set k 0} {$k < 200} {incr k} {
        set moved [::bitsiz::size::neighbour state $candidate]
        set changes 0
        foreach cell [dict keys $candidate] {
            dict for {key value} [dict get $candidate $cell] {
                set values [dict get [::bitsiz::size::space $cell] $key]
                set after [dict get $moved $cell $key]
                if {$after ne $value} {
                    incr changes
                    if {abs([lsearch -exact $values $after] - [lsearch -real $values $value]) != 1} {
                        lappend bad "$cell $key $value to $after"
                    }
                }
            }
        }
        if {$changes > 1} {
            lappend bad "$changes changes"
        }
        incr single [expr {$changes == 1}]
    }
    list $bad [expr {$single > 150}]
} -result {{} 1}

test size-5.3 {a move from the end of a range turns back into it} -body {
    set state 3
    set edge [dict map {key values} [::bitsiz::size::space zcd_stage1] {lindex $values end}]
    set candidate [dict create zcd_stage1 $edge]
    set out {}
    for {set k 0} {$k < 100} {incr k} {
        set changes 0
        dict for {key value} [dict get [::bitsiz::size::neighbour state $candidate] zcd_stage1] {
            if {[lsearch -exact [dict get [::bitsiz::size::space zcd_stage1] $key] $value] < 0} {
                lappend out "$key $value"
            }
            incr changes [expr {$value ne [dict get $edge $key]}]
        }
        if {$changes != 1} {
            lappend out "$changes changes"
        }
    }
    set out
} -result {}

test size-5.4 {a garbled seed or count fails before any evaluation} -body {
    list [fails_naming {::bitsiz::size::search {} -seed x} "seed 'x'"] \
        [fails_naming {::bitsiz::size::search {} -counts {starts 1 moves 1 finalists 0 rounds 0}} \
            "at least one finalist"] \
        [fails_naming {::bitsiz::size::search {} -counts {starts 1 moves 1 finalists 1}} "count rounds"]
} -result {fails fails fails}

cleanupTests
