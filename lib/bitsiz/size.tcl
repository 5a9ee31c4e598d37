namespace eval ::bitsiz::size {
    # The search is bounded by these counts, never by time: the present
    # chain and `starts` seeded random chains, each improved by `moves`
    # single-variable moves; the `finalists` best by the screen are
    # evaluated in full, and up to `rounds` more climbs follow, each from the
    # best finalist with the corners that its full evaluation found deciding.
    variable counts {starts 4 moves 60 finalists 2 rounds 1}

    # Stage 1's drawn area over the footprint of the sizes it was drawn
    # from (designs/zcd/zcd_stage1.lef and designs/zcd/sizes.tcl at
    # ac0d0fc, 241.853 over 94.972 um2). It is fixed here, so that no input
    # of the sizer is a file that the sizer itself writes.
    variable packing 2.5466

    # one start of the search: stage 1 as first drawn (doc/stage1.rst), its tail in fingers of the present unit
    # and its loads as long as the low-code constraint needs
    variable present {tail_fingers 4 pair_w 7 pair_l 0.18 pair_fingers 4 load_l 4}

    # the CMFB's sense and reference devices are kept at stage 1's sizes,
    # and so is its compensation, a MIM capacitor of about 153 fF from VP to
    # the CMFB tail node, drawn over stage 1's pair (doc/stage1.rst)
    variable cmfb {
        cmfb_sense {model nfet_01v8_lvt w_um 1 l_um 0.5 fingers 1}
        cmfb_ref   {model nfet_01v8_lvt w_um 1 l_um 0.5 fingers 2}
        cmfb_comp  {model cap_mim_m3_2 w_um 9.4 l_um 7.9 fingers 1}
    }

    # the amount of each constraint that counts as one unit of shortfall.
    # loads that leak past their share at code 1 lose the outputs there,
    # which no figure at the top code makes up for, so a hundredth of that
    # ratio is a unit.
    variable scales {gain 1 bandwidth 0.1 stage1_alone 0.1 dispersion 2 current 0.1 offset 0.2 headroom 5
        low_code 0.01 cm_margin 1 area 50}

    variable variables {tail_fingers pair_w pair_l pair_fingers load_l}

    # Stage 1 is drawn by layout/zcd_stage1.tcl, which draws these ranges
    # clean in DRC and LVS; outside them it refuses (two load fingers a
    # side, six, a 1 um pair finger, 0.35 um loads) or shorts nets (a 2 um
    # pair). Stages 2 and 3 are not drawn yet.
    variable drawn {
        zcd_stage1 {tail_fingers {4 8} pair_w {5 7} pair_l {0.15 0.18 0.25 0.5} load_l {1 1.5 2 4}}
    }

    # screens made by the last search
    variable screens 0
}

# What the search may choose for one stage. Tails are whole fingers of the
# bias diode's unit, an even count, so that each load's fingers split
# evenly between its two rows; stage 2's tail is four or eight fingers, so
# that the tail-quarter fault keeps whole fingers (R17). Pair fingers are
# even, for common centroid.
proc ::bitsiz::size::space {cell} {
    variable drawn
    set nfet [dict get $::bitsiz::gmid::lengths nfet_01v8_lvt]
    set pfet [dict get $::bitsiz::gmid::lengths pfet_01v8_lvt]
    set space [dict create \
        tail_fingers [expr {$cell eq "zcd_stage2" ? {4 8} : {2 4 6 8}}] \
        pair_w $::bitsiz::cells::finger_widths \
        pair_l $nfet \
        pair_fingers {2 4 6 8} \
        load_l $pfet]
    if {[dict exists $drawn $cell]} {
        set space [dict merge $space [dict get $drawn $cell]]
    }
    return $space
}

# The devices of one stage from its variables. Both tails are fingers of
# the bias diode's unit, so each mirrors the diode finger for finger. The
# CMFB tail is a quarter of the tail's fingers, rounded down, and at least
# one finger. Each load finger carries the CMFB diode's current, so a load
# has as many fingers as the tail has CMFB tails.
proc ::bitsiz::size::stage_devices {choice unit} {
    variable cmfb
    variable variables
    foreach key $variables {
        if {![dict exists $choice $key]} {
            error "stage choice '$choice' has no $key"
        }
    }
    dict with choice {}
    foreach key {model w_um l_um} {
        if {![dict exists $unit $key]} {
            error "tail unit '$unit' has no $key"
        }
    }
    if {![string is integer -strict $tail_fingers] || $tail_fingers < 1} {
        error "tail_fingers '$tail_fingers' is not a positive integer"
    }
    set cmfb_fingers [expr {max(1, $tail_fingers / 4)}]
    if {$tail_fingers % $cmfb_fingers} {
        error "a tail of $tail_fingers fingers is not a whole number of CMFB tails of $cmfb_fingers"
    }
    dict create \
        pair [list model nfet_01v8_lvt w_um $pair_w l_um $pair_l fingers $pair_fingers] \
        tail [dict create model [dict get $unit model] w_um [dict get $unit w_um] \
            l_um [dict get $unit l_um] fingers $tail_fingers] \
        load [list model pfet_01v8_lvt w_um 1 l_um $load_l fingers [expr {$tail_fingers / $cmfb_fingers}]] \
        cmfb_load [list model pfet_01v8_lvt w_um 1 l_um $load_l fingers 1] \
        cmfb_sense [dict get $cmfb cmfb_sense] \
        cmfb_ref [dict get $cmfb cmfb_ref] \
        cmfb_tail [dict create model [dict get $unit model] w_um [dict get $unit w_um] \
            l_um [dict get $unit l_um] fingers $cmfb_fingers] \
        cmfb_comp [dict get $cmfb cmfb_comp]
}

# a candidate is a dict of stage choices; its sizes hold the designed cells too
proc ::bitsiz::size::sizes_of {candidate designed} {
    set sizes $designed
    dict for {cell choice} $candidate {
        dict set sizes $cell [stage_devices $choice [dict get $designed zcd_bias diode]]
    }
    return $sizes
}

# The same sizes with stage 2's tail quartered in finger count, as the
# tail-quarter fault patches the netlist (R17).
proc ::bitsiz::size::quartered {sizes} {
    set fingers [dict get $sizes zcd_stage2 tail fingers]
    if {$fingers % 4} {
        error "stage 2's tail of $fingers fingers cannot be quartered in whole fingers"
    }
    dict set sizes zcd_stage2 tail fingers [expr {$fingers / 4}]
    return $sizes
}

# A small linear congruential generator of its own, so that the draws
# depend on the seed alone and not on any other user of rand().
proc ::bitsiz::size::draw {state count} {
    upvar 1 $state value
    set value [expr {(1103515245 * $value + 12345) % 2147483648}]
    expr {($value >> 8) % $count}
}

proc ::bitsiz::size::random_candidate {state cells} {
    upvar 1 $state value
    set candidate [dict create]
    foreach cell $cells {
        set choice [dict create]
        dict for {key values} [space $cell] {
            dict set choice $key [lindex $values [draw value [llength $values]]]
        }
        dict set candidate $cell $choice
    }
    return $candidate
}

# one variable of one stage moved to a neighbouring value of its range
proc ::bitsiz::size::neighbour {state candidate} {
    variable variables
    upvar 1 $state value
    set cells [dict keys $candidate]
    set cell [lindex $cells [draw value [llength $cells]]]
    set key [lindex $variables [draw value [llength $variables]]]
    set values [dict get [space $cell] $key]
    set index [lsearch -exact $values [dict get $candidate $cell $key]]
    if {$index < 0} {
        set index [lsearch -real $values [dict get $candidate $cell $key]]
    }
    if {$index < 0} {
        error "$cell $key [dict get $candidate $cell $key] is not in its range $values"
    }
    set step [expr {[draw value 2] ? 1 : -1}]
    if {$index + $step < 0 || $index + $step >= [llength $values]} {
        set step [expr {-$step}]
    }
    if {$index + $step < 0 || $index + $step >= [llength $values]} {
        return $candidate
    }
    dict set candidate $cell $key [lindex $values [expr {$index + $step}]]
    return $candidate
}

# Shortfall of a set of check rows, in four parts: at the table corners
# the constraints that make the circuit work and fit its budgets (gain,
# current, offset, headroom, area and stage 1's own bandwidth row), then
# the chain's bandwidth, then the dispersion, and last the crossings. Each
# part is the sum over its rows of what is missing in the constraint's unit
# of shortfall.
proc ::bitsiz::size::shortfall {rows} {
    variable scales
    set parts [dict create hard 0.0 bandwidth 0.0 dispersion 0.0 crossings 0.0]
    foreach row $rows {
        set constraint [dict get $row constraint]
        set missing [expr {max(0.0, -double([dict get $row slack])) / [dict get $scales $constraint]}]
        if {[dict get $row crossing]} {
            set part crossings
        } elseif {$constraint in {bandwidth dispersion}} {
            set part $constraint
        } else {
            set part hard
        }
        dict set parts $part [expr {[dict get $parts $part] + $missing}]
    }
    dict values $parts
}

# Candidates are ranked by their shortfall, part by part, then by area, so
# that the least area decides among the candidates that meet every
# constraint, and the circuit's own constraints come before the chain's
# bandwidth and dispersion among those that do not. A candidate that cannot
# be evaluated ranks after every one that can, and a screen that leaves
# the dispersion out ranks after one that met the rest.
proc ::bitsiz::size::better {first second} {
    foreach a [dict get $first rank] b [dict get $second rank] {
        if {$a < $b} {
            return 1
        }
        if {$a > $b} {
            return 0
        }
    }
    return 0
}

proc ::bitsiz::size::best {evaluations} {
    set best ""
    foreach evaluation $evaluations {
        if {$best eq "" || [better $evaluation $best]} {
            set best $evaluation
        }
    }
    return $best
}

proc ::bitsiz::size::predict {sizes context labels spread} {
    dict with context {}
    set figures [dict create]
    foreach corner $corners {
        set label [::bitsiz::zcd::corner_label $corner]
        if {$label in $labels} {
            dict set figures $label [::bitsiz::zcd::predict_corner $sizes $corner $request $inputs $spread]
        }
    }
    return $figures
}

proc ::bitsiz::size::labels {corners {crossings 0}} {
    set labels {}
    foreach corner $corners {
        if {$crossings || ![::bitsiz::zcd::crossing $corner]} {
            lappend labels [::bitsiz::zcd::corner_label $corner]
        }
    }
    return $labels
}

# Every figure of one candidate. The screen takes every table corner
# without the delays, and the dispersion at the deciding corners only once
# the rest is met; the full evaluation takes every evaluation corner with
# its dispersion, and the tail-quarter fault's operating points, which
# must lie inside the tables (R17).
proc ::bitsiz::size::evaluate {candidate context {full 0} {only ""}} {
    variable packing
    set request [dict get $context request]
    set margins [dict get $context margins]
    set corners [dict get $context corners]
    set result [dict create candidate $candidate full $full]
    set cheap {gain bandwidth stage1_alone current offset headroom low_code cm_margin area}
    set judged $full
    if {[catch {
        set sizes [sizes_of $candidate [dict get $context designed]]
        set area [::bitsiz::zcd::area $sizes -packing $packing -folder [dict get $context folder]]
        if {$full} {
            set figures [predict $sizes $context [labels $corners 1] 1]
            set prediction [dict create corners $figures area $area]
            set rows [::bitsiz::zcd::checks $prediction $request $margins]
            predict [quartered $sizes] $context [labels $corners 1] 0
        } else {
            set figures [predict $sizes $context [expr {$only eq "" ? [labels $corners] : $only}] 0]
            set prediction [dict create corners $figures area $area]
            set rows [::bitsiz::zcd::checks $prediction $request $margins $cheap]
            set deciding [dict get $context deciding]
            if {[lindex [shortfall $rows] 0] + [lindex [shortfall $rows] 1] == 0 && [llength $deciding]} {
                dict for {label spread} [predict $sizes $context $deciding 1] {
                    dict set prediction corners $label $spread
                }
                lappend rows {*}[::bitsiz::zcd::checks $prediction $request $margins dispersion]
                set judged 1
            }
        }
    } problem]} {
        return [dict merge $result [dict create rank {Inf Inf Inf Inf Inf} problem $problem]]
    }
    # a screen that did not judge the dispersion has not met it
    lassign [shortfall $rows] hard bandwidth dispersion crossings
    if {!$judged} {
        set dispersion Inf
    }
    dict merge $result [dict create rank [list $hard $bandwidth $dispersion $crossings \
        [dict get $area area_um2]] rows $rows prediction $prediction]
}

# The table corners that decide the named constraints of an evaluation, or
# all of them where none is named, as labels: a move is screened first at
# these, and a later round screens the dispersion at them.
proc ::bitsiz::size::deciding {evaluation names} {
    set labels {}
    if {![dict exists $evaluation rows]} {
        return $labels
    }
    foreach row [dict get $evaluation rows] {
        if {($names eq "" || [dict get $row constraint] in $names) && ![dict get $row crossing]
                && [dict get $row corner] ne "-"} {
            lappend labels [dict get $row corner]
        }
    }
    lsort -unique $labels
}

# The search itself. Screens are kept by candidate, so a candidate met
# twice is screened once; the counts say how many quick screens, screens
# and full evaluations were made. The dispersion is screened first at the corners
# where the present chain has its least bandwidth and gain, then also where
# the best full evaluation has its greatest dispersion.
proc ::bitsiz::size::search {context args} {
    variable counts
    variable present
    variable screens
    set options [::bitsiz::options $args [list -seed 1 -counts $counts]]
    dict with options {}
    foreach key {starts moves finalists rounds} {
        if {![dict exists ${-counts} $key] || ![string is integer -strict [dict get ${-counts} $key]]
                || [dict get ${-counts} $key] < 0} {
            error "count $key is missing or not a whole number"
        }
    }
    if {![string is integer -strict ${-seed}] || ${-seed} < 0} {
        error "seed '${-seed}' is not a whole number"
    }
    if {[dict get ${-counts} finalists] < 1} {
        error "the search needs at least one finalist"
    }
    dict with -counts {}
    set state ${-seed}
    set screens 0
    set quick 0
    set cells $::bitsiz::zcd::stages
    set screened [dict create]
    set full [dict create]
    set log {}

    # the present chain: stage 1 as drawn in every position
    set first [dict create]
    foreach cell $cells {
        dict set first $cell $present
    }
    set origins [list $first]
    for {set k 0} {$k < $starts} {incr k} {
        lappend origins [random_candidate state $cells]
    }
    dict set context deciding {}
    set opening [evaluate $first $context]
    if {![dict exists $opening rows]} {
        error "the present chain cannot be evaluated: [dict get $opening problem]"
    }
    dict set context deciding [deciding $opening {bandwidth gain}]
    lappend log [list deciding [dict get $context deciding]]

    set round 0
    while 1 {
        foreach origin $origins {
            set current [screen_once $origin $context screened]
            for {set m 0} {$m < $moves} {incr m} {
                set next [neighbour state [dict get $current candidate]]
                if {[dict exists $screened $next]} {
                    set evaluation [dict get $screened $next]
                } else {
                    # A quick screen at the corners that decide the present
                    # candidate's constraints: its shortfall can only be less
                    # than at every corner, so a move that loses there loses.
                    incr quick
                    set glance [evaluate $next $context 0 [deciding $current {}]]
                    if {![better $glance $current]} {
                        continue
                    }
                    set evaluation [screen_once $next $context screened]
                }
                if {[better $evaluation $current]} {
                    set current $evaluation
                }
            }
        }

        # the best screened candidates, in order, then in full
        set ranked [lsort -command ::bitsiz::size::order [dict values $screened]]
        foreach evaluation [lrange $ranked 0 [expr {$finalists - 1}]] {
            set candidate [dict get $evaluation candidate]
            if {![dict exists $full $candidate]} {
                dict set full $candidate [evaluate $candidate $context 1]
            }
        }
        set chosen [best [dict values $full]]
        if {$round >= $rounds || ![dict exists $chosen rows]} {
            break
        }
        set more [lsort -unique [concat [dict get $context deciding] [deciding $chosen dispersion]]]
        if {$more eq [dict get $context deciding]} {
            break
        }
        incr round
        dict set context deciding $more
        lappend log [list deciding $more]

        # the screens so far lack the new corners' dispersion
        set screened [dict create]
        set origins [list [dict get $chosen candidate]]
    }
    dict create chosen $chosen screens $screens quick $quick full [dict size $full] log $log
}

proc ::bitsiz::size::screen_once {candidate context store} {
    variable screens
    upvar 1 $store screened
    if {![dict exists $screened $candidate]} {
        incr screens
        dict set screened $candidate [evaluate $candidate $context 0]
    }
    dict get $screened $candidate
}

proc ::bitsiz::size::order {first second} {
    if {[better $first $second]} {
        return -1
    }
    if {[better $second $first]} {
        return 1
    }
    return 0
}

# the request's key behind each constraint, which a refusal names
namespace eval ::bitsiz::size {
    variable keys {
        gain gain_db.min bandwidth stage_bandwidth_mhz stage1_alone stage_bandwidth_mhz
        dispersion dispersion_ns current current_ua offset offset_sigma_mv area area_um2
        headroom "vcm_v and supply_v.low" low_code bias.bits cm_margin "the stage's own CMFB"
    }
}

# The table corner row that decides a shortfall: the row furthest short,
# in units of shortfall, of the first part of the rank that falls short,
# or nothing where every table corner row is met.
proc ::bitsiz::size::deciding_row {rows} {
    variable scales
    foreach part {hard bandwidth dispersion} {
        set worst ""
        set most 0.0
        foreach row $rows {
            set constraint [dict get $row constraint]
            if {[dict get $row crossing]
                    || ($part eq "hard" ? $constraint in {bandwidth dispersion} : $constraint ne $part)} {
                continue
            }
            set missing [expr {-double([dict get $row slack]) / [dict get $scales $constraint]}]
            if {$missing > $most} {
                set most $missing
                set worst $row
            }
        }
        if {$worst ne ""} {
            return $worst
        }
    }
    return ""
}

proc ::bitsiz::size::refusal {evaluation} {
    variable keys
    if {![dict exists $evaluation rows]} {
        return "no candidate could be evaluated; the last problem was: [dict get $evaluation problem]"
    }
    set row [deciding_row [dict get $evaluation rows]]
    dict with row {}
    set limit [expr {$sense eq "min" ? $bound + $margin : $bound - $margin}]
    format "no candidate meets %s (%s): the best gives %.4g %s at %s, against %s %.4g %s\
        (the limit %g %s with a margin of %g)" $constraint [dict get $keys $constraint] $value $unit \
        $corner [expr {$sense eq "min" ? "at least" : "at most"}] $limit $unit $bound $unit $margin
}

# the tail-quarter fault at every evaluation corner, on the patched sizes
proc ::bitsiz::size::fault_prediction {sizes context} {
    set fault [dict create]
    dict for {label figures} [predict [quartered $sizes] $context \
            [labels [dict get $context corners] 1] 1] {
        dict set fault $label [dict create \
            stage2_tail_fingers [dict get [quartered $sizes] zcd_stage2 tail fingers] \
            stage2_itail_ua [dict get $figures stages zcd_stage2 itail_ua] \
            stage2_bw_mhz [dict get $figures stages zcd_stage2 bw_mhz] \
            gain_db [dict get $figures gain_db] \
            dispersion_ns [dict get $figures dispersion_ns]]
    }
    return $fault
}

# every device of every ZCD cell, stages first, in the order of the netlists
proc ::bitsiz::size::write_sizes {path sizes header} {
    set channel [open $path w]
    puts $channel $header
    foreach cell [list {*}$::bitsiz::zcd::stages {*}$::bitsiz::cells::designed] {
        puts $channel "$cell \{"
        dict for {role device} [dict get $sizes $cell] {
            puts $channel [format "    %-12s %s" $role [list $device]]
        }
        puts $channel "\}"
    }
    close $channel
    return $path
}

proc ::bitsiz::size::write_prediction {path result fault header} {
    set chosen [dict get $result chosen]
    set prediction [dict get $chosen prediction]
    set channel [open $path w]
    puts $channel $header
    puts $channel [list kind {bitsiz zcd prediction 1}]
    puts $channel "search [list [dict get $result search]]"
    puts $channel "choice \{"
    dict for {cell choice} [dict get $chosen candidate] {
        puts $channel "    $cell [list $choice]"
    }
    puts $channel "\}"
    puts $channel "checks \{"
    foreach row [dict get $chosen rows] {
        foreach key {value bound margin slack} {
            dict set row $key [::bitsiz::zcd::rounded [dict get $row $key]]
        }
        puts $channel "    [list $row]"
    }
    puts $channel "\}"
    puts $channel "area [list [::bitsiz::zcd::rounded [dict get $prediction area]]]"
    puts $channel "corners \{"
    dict for {label figures} [dict get $prediction corners] {
        puts $channel "    [list $label] [list [::bitsiz::zcd::rounded $figures]]"
    }
    puts $channel "\}"
    puts $channel "faults \{"
    puts $channel "    stage2_tail \{"
    dict for {label figures} $fault {
        puts $channel "        [list $label] [list [::bitsiz::zcd::rounded $figures]]"
    }
    puts $channel "    \}"
    puts $channel "\}"
    close $channel
    return $path
}

# the inputs the sizer reads, each of which must exist
proc ::bitsiz::size::context {request args} {
    set options [::bitsiz::options $args [list -fit "" -mismatch "" -recompute "" -tables "" \
        -designed "" -folder [file join $::bitsiz::root designs zcd]]]
    dict with options {}
    if {${-tables} eq ""} {
        set -tables $::bitsiz::gmid::directory
    }
    if {${-recompute} eq ""} {
        set -recompute [file join $::bitsiz::root build recompute.tcl]
    }
    set index [file join ${-tables} index.tcl]
    if {![file readable $index]} {
        error "no gm/ID tables: cannot read $index; run 'bitsiz tables'"
    }
    if {${-tables} ne $::bitsiz::gmid::directory} {
        error "the tables are read from $::bitsiz::gmid::directory, not ${-tables}"
    }
    if {![file readable ${-recompute}]} {
        error "no recomputation: cannot read ${-recompute}; run 'bitsiz recompute'"
    }
    ::bitsiz::data::read_dict ${-recompute}
    set designed [expr {${-designed} eq "" ? [::bitsiz::cells::designed_sizes] : ${-designed}}]
    dict create request $request \
        inputs [dict create fit [::bitsiz::latch::read ${-fit}] mismatch [::bitsiz::mismatch::read ${-mismatch}]] \
        designed $designed corners [::bitsiz::latch::corners] deciding {} \
        margins $::bitsiz::zcd::margins folder ${-folder}
}

proc ::bitsiz::size::command {arguments} {
    variable counts
    set options [::bitsiz::options $arguments [dict create \
        --request [file join $::bitsiz::root specs zcd.tcl] --seed 1 \
        --output [file join $::bitsiz::root build views zcd] \
        --fit "" --mismatch "" --recompute "" --tables "" \
        --starts [dict get $counts starts] --moves [dict get $counts moves] \
        --finalists [dict get $counts finalists] --rounds [dict get $counts rounds] --best 0]]
    dict with options {}
    if {![string is boolean -strict ${--best}]} {
        error "--best '${--best}' must be 1 or 0"
    }
    set request [::bitsiz::spec::read ${--request}]
    if {[dict get $request block] ne "zcd"} {
        error "${--request} is a request of block [dict get $request block], not zcd"
    }
    set context [context $request -fit ${--fit} -mismatch ${--mismatch} -recompute ${--recompute} \
        -tables ${--tables}]
    set used [dict create starts ${--starts} moves ${--moves} finalists ${--finalists} rounds ${--rounds}]

    set started [clock milliseconds]
    set result [search $context -seed ${--seed} -counts $used]
    set chosen [dict get $result chosen]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "search: seed %s, %d quick screens, %d screens and %d full evaluations in %.1f s" \
        ${--seed} [dict get $result quick] [dict get $result screens] [dict get $result full] $seconds]
    if {![dict exists $chosen rows]} {
        error [refusal $chosen]
    }
    lassign [dict get $chosen rank] hard bandwidth dispersion
    set met [expr {$hard + $bandwidth + $dispersion == 0}]
    if {!$met && !${--best}} {
        puts [::bitsiz::zcd::checks_table [dict get $chosen rows]]
        error [refusal $chosen]
    }

    set sizes [sizes_of [dict get $chosen candidate] [dict get $context designed]]
    set fault [fault_prediction $sizes $context]
    set source [format "%s, seed %s, %s" [file tail ${--request}] ${--seed} \
        [join [lmap {key value} $used {list $key $value}] {, }]]
    dict set result search [dict merge [dict create seed ${--seed}] $used \
        [dict create quick [dict get $result quick] screens [dict get $result screens] \
            full [dict get $result full] \
            deciding [lindex [dict get $result log] end 1] met $met]]
    if {!$met} {
        dict set result search shortfall [refusal $chosen]
    }

    puts [::bitsiz::zcd::corner_table [dict get $chosen prediction]]
    puts ""
    puts [::bitsiz::zcd::checks_table [dict get $chosen rows]]
    if {!$met} {
        puts "not every constraint is met at the table corners; --best writes the candidate of least\
            shortfall: [refusal $chosen]"
    }
    puts ""
    puts "stage 2's tail quartered (the tail-quarter fault):"
    dict for {label figures} $fault {
        puts [format "  %-18s stage 2 %6.3f MHz  dispersion %6.1f ns" $label \
            [dict get $figures stage2_bw_mhz] [dict get $figures dispersion_ns]]
    }
    file mkdir ${--output}
    puts [write_sizes [file join ${--output} sizes.tcl] $sizes \
        "# written by bitsiz size from $source; the latch and the bias DAC are copied from sizes/"]
    puts [write_prediction [file join ${--output} predicted.tcl] $result $fault \
        "# written by bitsiz size from $source: every figure of the chosen sizes at every evaluation\
        corner, and of the same with stage 2's tail quartered"]
}
