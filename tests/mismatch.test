package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require bitsiz
namespace path ::bitsiz::mismatch

set cases [file join $here cases mismatch]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bitsiz-mismatch-[pid]]
file delete -force $scratch
file mkdir $scratch

proc fails_naming {script word} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    expr {[string first $word $message] >= 0 ? 1 : $message}
}

# good.tcl with one replacement, written to a scratch file
proc edited {from to} {
    set channel [open [file join $::cases good.tcl] r]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "good.tcl holds no '$from'"
    }
    set path [file join $::scratch edited-[incr ::edits].tcl]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

# the reader's errors name the file as well as the fault
proc fails_reading {path word} {
    if {![catch {::bitsiz::mismatch::read $path} message]} {
        return "no error"
    }
    expr {[string first $path $message] >= 0 && [string first $word $message] >= 0 ? 1 : $message}
}

set good [::bitsiz::mismatch::read [file join $cases good.tcl]]

# Five instances of W 1, L 0.5 um. VT lies 0, +10, -10, +20 and -20 mV
# about 0.5 V, so its sigma is sqrt(1e-3 / 4) V, and sqrt(2) sqrt(W L) is
# exactly 1. ID averages 10 uA and gm/ID is 5 per V, so the beta shares
# are 0, 0.02, -0.03, 0.09 and -0.08, whose sigma is sqrt(0.0158 / 4).
set samples {
    {0.50 10.0e-6 50e-6}
    {0.51 9.7e-6 50e-6}
    {0.49 10.2e-6 50e-6}
    {0.52 9.9e-6 50e-6}
    {0.48 10.2e-6 50e-6}
}
set hand_avt [expr {1e3 * sqrt(1e-3 / 4)}]
set hand_abeta [expr {1e2 * sqrt(0.0158 / 4)}]

test mismatch-1.1 {a good file is read and gives its coefficients} -body {
    list [dict get $good count] [dict get $good seed] \
        [coefficients $good nfet_01v8_lvt 0.5] [coefficients $good pfet_01v8_lvt 4]
} -result {300 1 {avt_mv_um 7.2 avt_se 0.3 abeta_pct_um 0.1 abeta_se 0.004 correlation 0.86}\
    {avt_mv_um 15.4 avt_se 0.63 abeta_pct_um 2.2 abeta_se 0.09 correlation 0.999}}

test mismatch-1.2 {a missing file fails naming the command that builds it} -body {
    set none [file join $scratch none.tcl]
    list [fails_reading $none none.tcl] [fails_reading $none "bitsiz tables"]
} -result {1 1}

test mismatch-1.3 {a file of another kind fails} -body {
    fails_reading [edited "kind {bitsiz mismatch 1}" "kind {bitsiz latch fit 2}"] "not a mismatch file"
} -result 1

test mismatch-1.4 {a missing length fails} -body {
    fails_reading [edited "        2 {avt_mv_um 8 avt_se 0.33 abeta_pct_um 0.13 abeta_se 0.005 sigma_vt_mv 4 vt_mv 466 correlation -0.95}\n" ""] \
        "no nfet_01v8_lvt at L 2 um"
} -result 1

test mismatch-1.5 {a garbled number fails} -body {
    fails_reading [edited "abeta_pct_um 2.17 " "abeta_pct_um 2.1.7 "] "pfet_01v8_lvt L 1 um has abeta_pct_um '2.1.7'"
} -result 1

test mismatch-1.6 {a zero coefficient fails} -body {
    fails_reading [edited "0.5 \{avt_mv_um 7.2 " "0.5 \{avt_mv_um 0 "] \
        "nfet_01v8_lvt L 0.5 um has avt_mv_um '0', not a positive number"
} -result 1

test mismatch-1.7 {a correlation past 1 fails} -body {
    fails_reading [edited "sigma_vt_mv 5.4 vt_mv 409 correlation 0.999" "sigma_vt_mv 5.4 vt_mv 409 correlation 1.02"] \
        "correlation '1.02'"
} -result 1

test mismatch-1.8 {a file without a device fails} -body {
    set path [file join $scratch no_pfet.tcl]
    set channel [open $path w]
    puts $channel [dict remove [dict remove $good path] devices]
    puts $channel [list devices [dict remove [dict get $good devices] pfet_01v8_lvt]]
    close $channel
    list [fails_naming {::bitsiz::mismatch::read $path} "has no device pfet_01v8_lvt"] \
        [fails_naming {::bitsiz::mismatch::read $path} $path]
} -result {1 1}

test mismatch-2.1 {A_VT of hand-made instances within 1e-9 of the hand value} -body {
    set result [coefficients_of $samples 1 0.5]
    expr {abs([dict get $result avt_mv_um] - $hand_avt) < 1e-9}
} -result 1

test mismatch-2.2 {A_beta of hand-made instances within 1e-9 of the hand value} -body {
    set result [coefficients_of $samples 1 0.5]
    expr {abs([dict get $result abeta_pct_um] - $hand_abeta) < 1e-9}
} -result 1

test mismatch-2.3 {standard errors are A / sqrt(2 (N - 1)), and VT is the mean} -body {
    set result [coefficients_of $samples 1 0.5]
    list [expr {abs([dict get $result avt_se] - $hand_avt / sqrt(8)) < 1e-9}] \
        [expr {abs([dict get $result abeta_se] - $hand_abeta / sqrt(8)) < 1e-9}] \
        [expr {abs([dict get $result vt_mv] - 500) < 1e-9}] \
        [expr {abs([dict get $result sigma_vt_mv] - $hand_avt) < 1e-9}]
} -result {1 1 1 1}

test mismatch-2.4 {A_VT scales as sqrt(W L) for the same spread} -body {
    set small [dict get [coefficients_of $samples 1 0.5] avt_mv_um]
    set large [dict get [coefficients_of $samples 1 2] avt_mv_um]
    expr {abs($large / $small - 2) < 1e-12}
} -result 1

test mismatch-2.5 {instances of one threshold fail rather than give zero} -body {
    fails_naming {coefficients_of [lrepeat 5 {0.5 10e-6 50e-6}] 1 0.5} "no spread in VT"
} -result 1

test mismatch-2.6 {a current that follows VT exactly leaves no beta spread and fails} -body {
    set following {
        {0.50 10.0e-6 50e-6} {0.51 9.5e-6 50e-6} {0.49 10.5e-6 50e-6}
        {0.52 9.0e-6 50e-6} {0.48 11.0e-6 50e-6}
    }
    fails_naming {coefficients_of $following 1 0.5} "no spread in beta"
} -result 1

test mismatch-2.7 {two instances fail, three give a figure} -body {
    list [fails_naming {coefficients_of [lrange $samples 0 1] 1 0.5} "need at least 3"] \
        [dict exists [coefficients_of [lrange $samples 0 2] 1 0.5] avt_mv_um]
} -result {1 1}

test mismatch-2.8 {a garbled or non-positive instance figure fails} -body {
    list [fails_naming {coefficients_of [lreplace $samples 1 1 {0.51 9.7e-6 x}] 1 0.5} "'x'"] \
        [fails_naming {coefficients_of [lreplace $samples 1 1 {0.51 0 50e-6}] 1 0.5} "must be positive"] \
        [fails_naming {coefficients_of [lreplace $samples 1 1 {0.51 9.7e-6}] 1 0.5} "not VT, ID and gm"]
} -result {1 1 1}

test mismatch-2.9 {the correlation of the hand-made instances} -body {
    # VT deviations 0, 10, -10, 20, -20 mV against beta shares 0, 0.02,
    # -0.03, 0.09, -0.08: a sum of products of 0.0039
    set result [coefficients_of $samples 1 0.5]
    expr {abs([dict get $result correlation] - 0.0039 / sqrt(1e-3 * 0.0158)) < 1e-9}
} -result 1

test mismatch-3.1 {four times the area halves both sigmas} -body {
    set one [pair_sigma $good nfet_01v8_lvt 1 0.5 1]
    set four [pair_sigma $good nfet_01v8_lvt 1 0.5 4]
    set wide [pair_sigma $good nfet_01v8_lvt 4 0.5 1]
    list [expr {abs([dict get $four vt_v] / [dict get $one vt_v] - 0.5) < 1e-12}] \
        [expr {abs([dict get $four beta] / [dict get $one beta] - 0.5) < 1e-12}] \
        [expr {abs([dict get $wide vt_v] - [dict get $four vt_v]) < 1e-15}]
} -result {1 1 1}

test mismatch-3.2 {pair sigma is A over sqrt(W L fingers), in V and as a fraction} -body {
    # 7.2 mV um and 0.1 % um over sqrt(1 x 0.5 x 2) um
    set sigma [pair_sigma $good nfet_01v8_lvt 1 0.5 2]
    list [expr {abs([dict get $sigma vt_v] - 7.2e-3) < 1e-15}] \
        [expr {abs([dict get $sigma beta] - 1e-3) < 1e-15}] [dict get $sigma correlation]
} -result {1 1 0.86}

test mismatch-3.3 {a length not in the file fails, with no interpolation} -body {
    list [fails_naming {coefficients $good nfet_01v8_lvt 0.3} "no mismatch coefficients at L 0.3"] \
        [fails_naming {pair_sigma $good pfet_01v8_lvt 1 0.15 1} "at L 0.15 um"] \
        [fails_naming {coefficients $good nfet_01v8_lvt 0.35} "they are held at L 0.15"]
} -result {1 1 1}

test mismatch-3.4 {an unknown device or a bad size fails} -body {
    list [fails_naming {coefficients $good nfet_01v8 1} "only of nfet_01v8_lvt and pfet_01v8_lvt"] \
        [fails_naming {pair_sigma $good nfet_01v8_lvt 1 0.5 0} "positive integer"] \
        [fails_naming {pair_sigma $good nfet_01v8_lvt 1 0.5 1.5} "positive integer"] \
        [fails_naming {pair_sigma $good nfet_01v8_lvt 0 0.5 1} "positive numbers"]
} -result {1 1 1 1}

test mismatch-4.1 {the deck turns the mismatch draw on once and holds every instance} -body {
    set deck [deck 4 7]
    list [llength [regexp -all -inline -line {^\.param MC_MM_SWITCH=1$} $deck]] \
        [regexp -all -nocase -line {^\.param\s+MC_MM_SWITCH} $deck] \
        [regexp -all -line {^\.option seed=7$} $deck] \
        [regexp -all -line {^x\d+ } $deck] [regexp -all -line {^xref\d+ .* mult=1e12$} $deck]
} -result {1 1 1 52 13}

test mismatch-4.2 {a deck with the draw off says so} -body {
    regexp -all -line {^\.param MC_MM_SWITCH=0$} [deck 3 1 "" 0]
} -result 1

test mismatch-4.3 {a kit that is not installed fails before ngspice} -body {
    fails_naming {build -directory $scratch -kit nokit -count 3} "no kit nokit"
} -result 1

test mismatch-4.4 {a count under 3, a garbled seed or switch fails before ngspice} -body {
    list [fails_naming {build -directory $scratch -count 2} "at least 3"] \
        [fails_naming {build -directory $scratch -seed 1.5} "must be an integer"] \
        [fails_naming {build -directory $scratch -switch 2} "must be 1 or 0"] \
        [file exists [file join $scratch runs]]
} -result {1 1 1 0}

set listing [::bitsiz::data::read_dict [file join $cases listing.tcl]]
set output [dict get $listing output]

test mismatch-5.1 {the listing of 'show' is read by instance} -body {
    set figures [listed $output]
    lassign [dict get $listing expected] count first reference
    set read [concat [instance $figures x1] [instance $figures xref13]]
    list [expr {[dict size $figures] == $count}] \
        [lsort -unique [lmap value $read copied [concat $first $reference] {expr {$value == $copied}}]]
} -result {1 1}

test mismatch-5.2 {a garbled value in the listing fails} -body {
    fails_naming {listed [string map {0.619925 0.61x9925} $output]} "vth of xref1 is '0.61x9925'"
} -result 1

test mismatch-5.3 {an instance listed twice fails} -body {
    fails_naming {listed [string map {m.x2.msky130_fd_pr__n m.x1.msky130_fd_pr__n} $output]} \
        "x1 is listed twice"
} -result 1

test mismatch-5.4 {a row short of a value fails} -body {
    fails_naming {listed [regsub {(\n\s+gm\s+\S+)\s+\S+} $output {\1}]} "values of gm"
} -result 1

test mismatch-5.5 {an instance the listing lacks fails} -body {
    list [fails_naming {instance [listed $output] x99} "no instance x99"] \
        [fails_naming {instance [dict create x1 {vth 0.5 id 1e-6}] x1} "no gm of x1"]
} -result {1 1}

test mismatch-6.1 {the command refuses to build nothing} -body {
    set status [catch {exec [info nameofexecutable] [file join $root bin bitsiz] tables \
        --processes {} --mismatch 0 --directory $scratch 2>@1} message]
    list $status [string match "*leave nothing to build*" $message]
} -result {1 1}

test mismatch-6.2 {the command refuses a --mismatch that is not 1 or 0} -body {
    set status [catch {exec [info nameofexecutable] [file join $root bin bitsiz] tables \
        --mismatch maybe --directory $scratch 2>@1} message]
    list $status [string match "*must be 1 or 0*" $message] [file exists [file join $scratch index.tcl]]
} -result {1 1 0}

test mismatch-6.3 {a process outside the five fails before the mismatch run starts} -body {
    set directory [file join $scratch tables]
    set status [catch {exec [info nameofexecutable] [file join $root bin bitsiz] tables \
        --processes {tt xx} --workers 3 --directory $directory 2>@1} message]
    list $status [string match "*process 'xx' is not one of*" $message] [file exists $directory]
} -result {1 1 0}

test mismatch-6.4 {a kit that is not installed fails both the tables and the mismatch run} -body {
    set directory [file join $scratch nokit]
    set status [catch {exec [info nameofexecutable] [file join $root bin bitsiz] tables \
        --processes {tt ss} --workers 3 --kit nokit --directory $directory 2>@1} message]
    list $status [string match "*tables failed for 2 of 2*" $message] \
        [string match "*mismatch coefficients failed*no kit nokit*" $message] \
        [file exists [file join $directory index.tcl]] [file exists [file join $directory mismatch.tcl]]
} -result {1 1 1 0 0}

file delete -force $scratch
cleanupTests
