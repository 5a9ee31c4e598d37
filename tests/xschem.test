package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
lappend auto_path [file join [file dirname $here] lib]
package require bitsiz

set sizes [bitsiz::cells::read_sizes [file join [file dirname $here] designs zcd sizes.tcl]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bitsiz-xschem-[pid]]
file delete -force $scratch
file mkdir $scratch
set env(HOME) [file join $scratch home]

proc slurp {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

proc first_line {path} {
    return [lindex [split [slurp $path] \n] 0]
}

proc empty_folder {name} {
    set path [file join $::scratch $name]
    file mkdir $path
    return $path
}

# device lines as name -> nets, model, L, W, m
proc spice_devices {path} {
    set text [string map [list \n+ " "] [slurp $path]]
    set devices {}
    foreach line [split $text \n] {
        if {![regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} \
                $line -> name d g s b model rest]} {
            continue
        }
        set values {}
        foreach key {L W m} {
            if {![regexp "(?:^|\\s)$key=(\\S+)" $rest -> value]} {
                set value missing
            }
            lappend values [expr {[string is double -strict $value] ? double($value) : $value}]
        }
        dict set devices $name [list $d $g $s $b $model {*}$values]
    }
    return [lsort -stride 2 -index 0 $devices]
}

proc subckt_line {path} {
    regexp -line {^\.subckt .*$} [slurp $path] line
    return $line
}

# writer with the real sizes
test xschem-1.1 {write makes the schematic and the symbol} -body {
    set folder [empty_folder views-1]
    set paths [bitsiz::xschem::write zcd_stage1 $sizes $folder]
    list [lmap path $paths {file tail $path}] \
        [lsort [lmap path [glob -directory $folder *] {file tail $path}]]
} -result {{zcd_stage1.sch zcd_stage1.sym} {zcd_stage1.sch zcd_stage1.sym}}

test xschem-1.2 {first lines name the generator inside the version record} -body {
    set folder [empty_folder views-2]
    bitsiz::xschem::write zcd_stage1 $sizes $folder
    lmap path [glob -directory $folder *] {first_line $path}
} -result [lrepeat 2 {v {xschem version=3.4.7 file_version=1.2 written_by="bitsiz views"}}]

test xschem-1.3 {two writes are byte-identical} -body {
    set one [empty_folder views-3a]
    set two [empty_folder views-3b]
    bitsiz::xschem::write zcd_stage1 $sizes $one
    bitsiz::xschem::write zcd_stage1 $sizes $two
    lmap extension {sch sym} {
        expr {[slurp $one/zcd_stage1.$extension] eq [slurp $two/zcd_stage1.$extension]}
    }
} -result {1 1}

test xschem-1.4 {schematic places kit symbols by reference with the sizes} -body {
    set folder [empty_folder views-4]
    set fixed [bitsiz::data::read_dict [file join $cases sizes zcd.tcl]]
    bitsiz::xschem::write zcd_stage1 $fixed $folder
    set text [slurp $folder/zcd_stage1.sch]
    list [regexp -all -line {^C \{sky130_fd_pr/nfet_01v8_lvt\.sym\}} $text] \
        [regexp -all -line {^C \{sky130_fd_pr/pfet_01v8_lvt\.sym\}} $text] \
        [regexp -all -line {^C \{devices/lab_pin\.sym\}} $text] \
        [regexp {\{name=M1\nL=0.18\nW=5\nnf=1\nmult=4\n} $text] \
        [regexp -all -line {^C \{sky130_fd_pr/cap_mim_m3_2\.sym\}} $text] \
        [regexp {\{name=C1\nL=7.9\nW=9.4\nMF=1\nmodel=cap_mim_m3_2\n} $text]
} -result {7 3 42 1 1 1}

test xschem-1.5 {symbol has one pin per port in port order} -body {
    set folder [empty_folder views-5]
    bitsiz::xschem::write zcd_stage1 $sizes $folder
    lmap {line name direction} [regexp -all -inline -line \
        {^B 5 .*\{name=(\S+) dir=(\S+)\}$} [slurp $folder/zcd_stage1.sym]] {set name}
} -result {VDD VSS INP INN OUTP OUTN VCM BIAS}

# bad input writes nothing
test xschem-2.1 {sizes with a missing device fail and write nothing} -body {
    set folder [empty_folder bad-1]
    set bad [bitsiz::data::read_dict [file join $cases sizes missing_device.tcl]]
    list [catch {bitsiz::xschem::write zcd_stage1 $bad $folder} message] $message \
        [glob -nocomplain -directory $folder *]
} -result {1 {zcd_stage1: sizes have no device 'tail'} {}}

test xschem-2.2 {a non-numeric width fails and writes nothing} -body {
    set folder [empty_folder bad-2]
    set bad [bitsiz::data::read_dict [file join $cases sizes text_width.tcl]]
    list [catch {bitsiz::xschem::write zcd_stage1 $bad $folder} message] $message \
        [glob -nocomplain -directory $folder *]
} -result {1 {zcd_stage1 pair: w_um 'wide' is not a positive number} {}}

test xschem-2.3 {an unknown kit fails and writes nothing} -body {
    set folder [empty_folder bad-3]
    list [catch {bitsiz::xschem::write zcd_stage1 $sizes $folder -kit nokit} message] $message \
        [glob -nocomplain -directory $folder *]
} -result {1 {unknown kit 'nokit', known kits: sky130} {}}

test xschem-2.4 {nothing is made when the folder does not exist yet} -body {
    set folder [file join $scratch bad-4]
    catch {bitsiz::xschem::write zcd_stage1 $sizes $folder -kit nokit}
    file exists $folder
} -result 0

# netlisting
test xschem-3.1 {netlist with an empty HOME matches the expected devices} -body {
    set env(HOME) [empty_folder home-1]
    set folder [empty_folder views-6]
    set zcd [bitsiz::data::read_dict [file join $cases sizes zcd.tcl]]
    bitsiz::xschem::write zcd_stage1 $zcd $folder
    set netlist [bitsiz::xschem::netlist $folder/zcd_stage1.sch [file join $scratch netlist-1]]
    set expected [file join $cases zcd_stage1.spice]
    list [file tail $netlist] \
        [expr {[subckt_line $netlist] eq [subckt_line $expected]}] \
        [dict size [spice_devices $netlist]] \
        [expr {[spice_devices $netlist] eq [spice_devices $expected]}]
} -result {zcd_stage1.spice 1 11 1}

test xschem-3.2 {a symbol xschem cannot find is an error} -body {
    bitsiz::xschem::netlist [file join $cases missing_symbol.sch] [file join $scratch netlist-2]
} -returnCodes error -match glob -result {*symbol of M1 not found*}

test xschem-3.3 {a missing schematic is an error} -body {
    bitsiz::xschem::netlist [file join $scratch nowhere.sch] [file join $scratch netlist-3]
} -returnCodes error -match glob -result {cannot read *nowhere.sch}

test xschem-3.4 {a failed run leaves no netlist, old or new} -body {
    set folder [empty_folder netlist-4]
    close [open [file join $folder missing_symbol.spice] w]
    catch {bitsiz::xschem::netlist [file join $cases missing_symbol.sch] $folder}
    glob -nocomplain -directory $folder *
} -result {}

file delete -force $scratch
cleanupTests
