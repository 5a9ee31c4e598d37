package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
lappend auto_path [file join [file dirname $here] lib]
package require bitsiz

set good [bitsiz::data::read_dict [file join $cases sizes zcd.tcl]]

proc with {role key value} {
    set sizes $::good
    dict set sizes zcd_stage1 $role $key $value
    return $sizes
}

proc outcome {sizes} {
    list [catch {bitsiz::cells::devices zcd_stage1 $sizes} message] $message
}

test cells-1.1 {comment lines before the dict are skipped} -body {
    dict get $good zcd_stage1 pair w_um
} -result 5

test cells-1.2 {a missing file fails} -body {
    catch {bitsiz::data::read_dict [file join $cases sizes none.tcl]} message
    set message
} -match glob -result {cannot read *none.tcl}

test cells-1.3 {an odd number of words is not a dict} -body {
    catch {bitsiz::data::read_dict [file join $cases sizes odd.tcl]} message
    set message
} -match glob -result {*odd.tcl does not hold a dict}

test cells-2.1 {every finger width of the list passes} -body {
    set outcomes {}
    foreach width $bitsiz::cells::finger_widths {
        lappend outcomes [lindex [outcome [with tail w_um $width]] 0]
    }
    lsort -unique $outcomes
} -result 0

test cells-2.2 {a width between two finger widths fails} -body {
    outcome [with tail w_um 1.01]
} -result {1 {zcd_stage1 tail: w_um 1.01 is not one of the finger widths 1 5 7}}

test cells-2.9 {a width under the least finger width fails} -body {
    outcome [with tail w_um 0.42]
} -result {1 {zcd_stage1 tail: w_um 0.42 is not one of the finger widths 1 5 7}}

test cells-2.3 {pfet_01v8_lvt length at 0.35 um passes} -body {
    lindex [outcome [with load l_um 0.35]] 0
} -result 0

test cells-2.4 {pfet_01v8_lvt length just under 0.35 um fails} -body {
    outcome [with load l_um 0.34]
} -result {1 {zcd_stage1 load: l_um 0.34 is under the 0.35 um minimum of pfet_01v8_lvt}}

test cells-2.5 {nfet length just under 0.15 um fails} -body {
    outcome [with pair l_um 0.14]
} -result {1 {zcd_stage1 pair: l_um 0.14 is under the 0.15 um minimum of nfet_01v8_lvt}}

test cells-2.6 {no fingers fails} -body {
    outcome [with pair fingers 0]
} -result {1 {zcd_stage1 pair: fingers '0' is not a positive integer}}

test cells-2.7 {a model outside the four devices fails} -body {
    lindex [outcome [with pair model nfet_01v8_hvt]] 1
} -match glob -result {zcd_stage1 pair: model 'nfet_01v8_hvt' is not one of *}

test cells-2.8 {a missing key fails} -body {
    set sizes $good
    dict unset sizes zcd_stage1 pair l_um
    outcome $sizes
} -result {1 {zcd_stage1 pair: missing key 'l_um'}}

test cells-3.1 {devices carry the netlist and the sizes} -body {
    set devices [bitsiz::cells::devices zcd_stage1 $good]
    set first [lindex $devices 0]
    list [llength $devices] [dict get $first name] [dict get $first d] [dict get $first g] \
        [dict get $first s] [dict get $first w_um] [dict get $first fingers]
} -result {11 M1 OUTN INP TAIL 5 4}

test cells-3.3 {a capacitor carries its two plates and its size} -body {
    set comp [lindex [bitsiz::cells::devices zcd_stage1 $good] end]
    list [dict get $comp name] [dict get $comp top] [dict get $comp bottom] [dict exists $comp d] \
        [dict get $comp w_um] [dict get $comp l_um] [bitsiz::cells::capacitor $comp]
} -result {C1 VP CTAIL 0 9.4 7.9 1}

test cells-3.4 {a MIM plate at 1.38 um passes, and just under it fails in either side} -body {
    list [lindex [outcome [with cmfb_comp w_um 1.38]] 0] [outcome [with cmfb_comp w_um 1.37]] \
        [outcome [with cmfb_comp l_um 1.37]]
} -result {0 {1 {zcd_stage1 cmfb_comp: a plate of 1.37 by 7.9 um is under the 1.38 um that holds a contact}} {1 {zcd_stage1 cmfb_comp: a plate of 9.4 by 1.37 um is under the 1.38 um that holds a contact}}}

test cells-3.5 {a MIM capacitor takes the kit's area density on sides grown by its edge bias} -body {
    set comp [lindex [bitsiz::cells::devices zcd_stage1 $good] end]
    format %.2f [expr {[bitsiz::cells::mim_f $comp] * 1e15}]
} -result 153.76

test cells-3.2 {the bias DAC has 88 units of one size and switches that grow with the branch} -body {
    set sizes [bitsiz::cells::read_sizes [file join [file dirname $here] designs zcd sizes.tcl]]
    set units 0
    set shapes {}
    set switches {}
    foreach device [bitsiz::cells::devices zcd_bias $sizes] {
        set role [dict get $device role]
        if {[regexp {^(reference|branch\d)$} $role]} {
            incr units [dict get $device fingers]
            lappend shapes [list [dict get $device model] [dict get $device w_um] [dict get $device l_um]]
        } elseif {[regexp {^switch(\d)$} $role -> bit] && [dict get $device s] eq "D$bit"} {
            lappend switches [dict get $device fingers]
        }
    }
    list $units [lsort -unique $shapes] $switches
} -result {88 {{pfet_01v8_lvt 1 4}} {1 1 1 1 2 4}}

cleanupTests
