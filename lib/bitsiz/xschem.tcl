namespace eval ::bitsiz::xschem {
    variable version 3.4.7
    variable generator {bitsiz views}

    variable kits {
        sky130 {pdk sky130A library sky130_fd_pr}
    }

    # pin offsets from the origin of the kit's fet symbols
    variable pins {
        nfet {d {20 -30} g {-20 0} s {20 30} b {20 0}}
        pfet {d {20 30} g {-20 0} s {20 -30} b {20 0}}
        cap_ {top {0 -30} bottom {0 30}}
    }

    variable port_symbols {input ipin output opin inout iopin}
    variable pin_directions {input in output out inout inout}
}

proc ::bitsiz::xschem::kit {name} {
    variable kits
    if {![dict exists $kits $name]} {
        error "unknown kit '$name', known kits: [join [dict keys $kits] {, }]"
    }
    return [dict get $kits $name]
}

proc ::bitsiz::xschem::header {} {
    variable version
    variable generator
    return "v {xschem version=$version file_version=1.2 written_by=\"$generator\"}\n"
}

proc ::bitsiz::xschem::number {value} {
    return [expr {$value + 0}]
}

proc ::bitsiz::xschem::schematic {cell devices ports kit} {
    variable pins
    variable port_symbols
    set library [dict get $kit library]

    set text [header]
    append text "G {}\nK {}\nV {}\nS {}\nE {}\n"

    # ports
    set row 0
    foreach {port direction} $ports {
        if {![dict exists $port_symbols $direction]} {
            error "$cell: port $port has unknown direction '$direction'"
        }
        set symbol [dict get $port_symbols $direction]
        incr row
        set y [expr {40 * $row - 200}]
        append text "C {devices/$symbol.sym} -240 $y 0 0 {name=p$row lab=$port}\n"
    }

    # devices, pfets in the upper row, capacitors in a row under the nfets
    set columns {nfet 0 pfet 0 cap_ 0}
    set rows {nfet 160 pfet -160 cap_ 400}
    set labels 0
    foreach device $devices {
        set model [dict get $device model]
        set type [string range $model 0 3]
        if {![dict exists $pins $type]} {
            error "$cell [dict get $device name]: no pin map for model '$model'"
        }
        set x [expr {240 * [dict get $columns $type]}]
        set y [dict get $rows $type]
        dict incr columns $type

        append text "C {$library/$model.sym} $x $y 0 0 {name=[dict get $device name]\n"
        append text "L=[number [dict get $device l_um]]\n"
        append text "W=[number [dict get $device w_um]]\n"
        if {$type eq "cap_"} {
            append text "MF=[dict get $device fingers]\n"
        } else {
            append text "nf=1\n"
            append text "mult=[dict get $device fingers]\n"
        }
        append text "model=$model\n"
        append text "spiceprefix=X\n"
        append text "}\n"

        foreach pin [dict keys [dict get $pins $type]] {
            lassign [dict get $pins $type $pin] dx dy
            set flip [expr {$pin eq "g" ? 0 : 1}]
            incr labels
            append text "C {devices/lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip\
                {name=l$labels sig_type=std_logic lab=[dict get $device $pin]}\n"
        }
    }
    return $text
}

proc ::bitsiz::xschem::symbol {cell ports} {
    variable pin_directions

    # inputs and supplies on the left, outputs on the right
    set left {}
    set right {}
    foreach {port direction} $ports {
        if {![dict exists $pin_directions $direction]} {
            error "$cell: port $port has unknown direction '$direction'"
        }
        if {$direction eq "output"} {
            lappend right $port
        } else {
            lappend left $port
        }
    }
    set rows [expr {max([llength $left], [llength $right])}]
    set top [expr {-10 * $rows - 10}]
    set bottom [expr {10 * $rows + 10}]

    set text [header]
    append text "G {}\n"
    append text "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n"
    append text "V {}\nS {}\nE {}\n"
    append text "L 4 -80 $top 80 $top {}\n"
    append text "L 4 80 $top 80 $bottom {}\n"
    append text "L 4 80 $bottom -80 $bottom {}\n"
    append text "L 4 -80 $bottom -80 $top {}\n"

    # one pin per port, in port order
    foreach {port direction} $ports {
        if {$port in $left} {
            set y [expr {$top + 20 + 20 * [lsearch -exact $left $port]}]
            set x -100
            set edge -80
            append text "T {$port} -75 [expr {$y - 4}] 0 0 0.2 0.2 {}\n"
        } else {
            set y [expr {$top + 20 + 20 * [lsearch -exact $right $port]}]
            set x 100
            set edge 80
            append text "T {$port} 75 [expr {$y - 4}] 0 1 0.2 0.2 {}\n"
        }
        append text "L 4 $x $y $edge $y {}\n"
        append text "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}]\
            {name=$port dir=[dict get $pin_directions $direction]}\n"
    }

    append text "T {@symname} 0 [expr {$top - 30}] 0 0 0.3 0.3 {hcenter=true}\n"
    append text "T {@name} 0 [expr {$bottom + 5}] 0 0 0.2 0.2 {hcenter=true}\n"
    return $text
}

proc ::bitsiz::xschem::write {cell sizes outdir args} {
    set options [::bitsiz::options $args {-kit sky130}]
    set kit [kit [dict get $options -kit]]
    set devices [::bitsiz::cells::devices $cell $sizes]
    set ports [::bitsiz::cells::ports $cell]
    set texts [dict create \
        sch [schematic $cell $devices $ports $kit] \
        sym [symbol $cell $ports]]

    file mkdir $outdir
    set paths {}
    dict for {extension text} $texts {
        set path [file join $outdir $cell.$extension]
        set channel [open $path.new w]
        fconfigure $channel -translation lf -encoding utf-8
        puts -nonewline $channel $text
        close $channel
        file rename -force $path.new $path
        lappend paths $path
    }
    return $paths
}

proc ::bitsiz::xschem::check_netlist {cell path} {
    if {![file exists $path] || [file size $path] == 0} {
        error "xschem wrote no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.subckt $cell\\M" $text]} {
        error "$path has no .subckt $cell line"
    }

    # fail on unplaced symbols here, since xschem only leaves a comment and exits 0
    if {[regexp -line {^\*\s*(\S+).*IS MISSING} $text -> instance]} {
        error "$path: symbol of $instance not found, check the kit's xschem library"
    }
}

proc ::bitsiz::xschem::netlist {schematic netdir args} {
    set options [::bitsiz::options $args {-kit sky130}]
    set kit [kit [dict get $options -kit]]
    set cell [file rootname [file tail $schematic]]

    if {![file readable $schematic]} {
        error "cannot read $schematic"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set rcfile [file join $::env(PDK_ROOT) [dict get $kit pdk] libs.tech xschem xschemrc]
    if {![file readable $rcfile]} {
        error "cannot read the kit's xschemrc at $rcfile"
    }
    if {![info exists ::env(HOME)] || $::env(HOME) eq ""} {
        error "HOME is not set"
    }

    # make ~/.xschem first: without it xschem exits 1 and writes no netlist
    file mkdir [file join $::env(HOME) .xschem]
    file mkdir $netdir
    set path [file join $netdir $cell.spice]
    file delete $path

    set command [list xschem -n -s -q -x -r --rcfile $rcfile \
        --tcl {set undo_type memory; set top_is_subckt 1; set bespice_listen_port {}} \
        -o [file normalize $netdir] -N $cell.spice [file normalize $schematic]]
    if {[catch {exec {*}$command </dev/null 2>@1} output]} {
        file delete $path
        error "xschem failed on $schematic: $output"
    }
    if {[catch {check_netlist $cell $path} message]} {
        file delete $path
        error "$message\nxschem output:\n$output"
    }
    return $path
}
