namespace eval ::bitsiz::gmid {
    variable processes {tt ss ff sf fs}
    variable temperatures {-40 27 85}
    variable lengths {
        nfet_01v8_lvt {0.15 0.18 0.25 0.5 1 1.5 2}
        pfet_01v8_lvt {0.35 0.5 1 1.5 2 4}
    }
    variable least_length {nfet_01v8_lvt 0.15 pfet_01v8_lvt 0.35}

    # VDS is finer where gds bends on leaving the linear region
    variable grid {
        vgs {0 1.05 0.01}
        vds {0.05 0.1 0.15 0.2 0.25 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.05}
        vsb {0 0.1 0.2 0.3 0.4 0.5}
    }

    # Magic's device generator draws 0.29 um of diffusion beyond the gate on
    # each side of a one-finger device.
    variable diffusion_um 0.29

    variable columns {id gm gds gmb vth cgg cgs cgd cdd}
    variable raw_figures {id gm gds gmbs vth cgg cgs cgd cdd cgso cgdo cgbo capbd}
    variable log_columns {id gm gds gmb}
    variable settings {
        bisections 30
        settle_iterations 30
        settle_volts 1e-6
    }

    variable directory [file join $::bitsiz::root build tables]
    variable cache [dict create]

    # the monotonic run of each curve that solve_gate has searched, and the
    # points already read off a curve, cleared when it grows large
    variable runs [dict create]
    variable read_points [dict create]
}

# values of a sweep as ngspice steps it, start, stop and step
proc ::bitsiz::gmid::steps {start stop step} {
    set count [expr {int(round(($stop - $start) / $step)) + 1}]
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [expr {$start + $i * $step}]
    }
    return $values
}

proc ::bitsiz::gmid::axis {name} {
    variable grid
    set values [dict get $grid $name]
    if {$name eq "vgs"} {
        return [steps {*}$values]
    }
    return $values
}

proc ::bitsiz::gmid::geometries {} {
    variable lengths
    set geometries {}
    foreach {device list} $lengths {
        foreach l $list {
            foreach w $::bitsiz::cells::finger_widths {
                lappend geometries [list $device $l $w]
            }
        }
    }
    return $geometries
}

proc ::bitsiz::gmid::name {value} {
    format %g $value
}

proc ::bitsiz::gmid::path {process temp device l w {directory ""}} {
    if {$directory eq ""} {
        set directory $::bitsiz::gmid::directory
    }
    file join $directory $process [name $temp] "${device}_l[name $l]_w[name $w].tsv"
}

# ngspice names of a table device's figures, in the order they are written
proc ::bitsiz::gmid::saved {index device} {
    variable raw_figures
    set names {}
    foreach figure $raw_figures {
        lappend names "@m.x$index.msky130_fd_pr__$device\[$figure\]"
    }
    return $names
}

proc ::bitsiz::gmid::raw_name {temp vds} {
    return "raw_t[name $temp]_d[name $vds].raw"
}

# One deck a process: every geometry in parallel across the same gate,
# drain and bulk, one gate and bulk sweep per temperature and drain voltage.
proc ::bitsiz::gmid::deck {process {kit ""}} {
    variable temperatures
    variable diffusion_um
    variable grid
    set lines [list "bitsiz gm/ID tables, process $process"]
    lappend lines {*}[::bitsiz::ngspice::models $process $kit]
    lappend lines ".temp 27" "" "vg g 0 0" "vd d 0 0.05" "vb b 0 0"
    lappend lines "* pfet terminals mirror the nfet ones about ground"
    lappend lines "egp gp 0 g 0 -1" "edp dp 0 d 0 -1" "ebp bp 0 b 0 -1" ""

    set saved {}
    set index 0
    foreach geometry [geometries] {
        lassign $geometry device l w
        incr index
        set area [expr {$diffusion_um * $w}]
        set perimeter [expr {2 * ($w + $diffusion_um)}]
        set nodes [expr {[string match n* $device] ? "d g 0 b" : "dp gp 0 bp"}]
        lappend lines [format "x%d %s sky130_fd_pr__%s l=%s w=%s nf=1 ad=%g as=%g pd=%g ps=%g" \
            $index $nodes $device $l $w $area $area $perimeter $perimeter]
        lappend saved {*}[saved $index $device]
    }

    set vsb [axis vsb]
    set sweep [format "dc vg %s %s %s vb 0 %s %s" {*}[dict get $grid vgs] \
        [expr {-[lindex $vsb end]}] [expr {-([lindex $vsb 1] - [lindex $vsb 0])}]]
    lappend lines "" ".control" "save [join $saved]" "set filetype=binary"
    foreach temp $temperatures {
        lappend lines "option temp=$temp"
        foreach vds [axis vds] {
            lappend lines "alter vd dc=$vds" $sweep "write [raw_name $temp $vds] [join $saved]" \
                "destroy all"
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Points of a binary rawfile that ngspice wrote, as a flat list of doubles,
# after checking its points and that its variables are the names given, in
# their order, after the sweep's own.
proc ::bitsiz::gmid::read_raw {path names points} {
    if {![file readable $path]} {
        error "ngspice wrote no $path"
    }
    set channel [open $path rb]
    set header {}
    while {[gets $channel line] >= 0 && $line ne "Binary:"} {
        lappend header $line
    }
    set body [read $channel]
    close $channel
    if {$line ne "Binary:"} {
        error "$path is not a binary rawfile"
    }
    set found_points ""
    set found {}
    set listing 0
    foreach line $header {
        if {[regexp {^No. Points: (\d+)$} $line -> found_points]} {
            continue
        }
        if {$line eq "Variables:"} {
            set listing 1
        } elseif {$listing && [regexp {^\t(\d+)\t(\S+)\t} $line -> index name]} {
            regexp {^[iv]\((.*)\)$} $name -> name
            lappend found [string tolower $name]
        }
    }
    set index 0
    foreach want $names have [lrange $found 1 end] {
        incr index
        if {[string tolower $want] ne $have} {
            error "$path: variable $index is '$have', expected '[string tolower $want]'"
        }
    }
    if {$found_points != $points} {
        error "$path holds '$found_points' points, expected $points"
    }
    set variables [llength $found]
    set bytes [expr {8 * $variables * $points}]
    if {[string length $body] != $bytes} {
        error "$path is truncated, [string length $body] bytes of $bytes"
    }
    binary scan $body q* values
    return $values
}

# the sweep's bulk steps must be even for one dc line to hold them
proc ::bitsiz::gmid::check_grid {} {
    set vsb [axis vsb]
    set step [expr {[lindex $vsb 1] - [lindex $vsb 0]}]
    if {[lindex $vsb 0] != 0} {
        error "the VSB axis must start at 0"
    }
    for {set i 1} {$i < [llength $vsb]} {incr i} {
        if {abs([lindex $vsb $i] - [lindex $vsb $i-1] - $step) > 1e-9} {
            error "the VSB axis must be evenly stepped"
        }
    }
}

proc ::bitsiz::gmid::header {process temp device l w kit} {
    variable diffusion_um
    variable columns
    set area [expr {$diffusion_um * $w}]
    set perimeter [expr {2 * ($w + $diffusion_um)}]
    set lines [list "# written by bitsiz tables from sky130_fd_pr__$device of $kit"]
    lappend lines "device\t$device" "process\t$process" "temp\t[name $temp]" \
        "l_um\t[name $l]" "w_um\t[name $w]" \
        [format "ad_um2\t%g\tas_um2\t%g\tpd_um\t%g\tps_um\t%g" $area $area $perimeter $perimeter]
    foreach name {vsb vds vgs} {
        set values {}
        foreach value [axis $name] {
            lappend values [format %.4g $value]
        }
        lappend lines "$name\t[join $values \t]"
    }
    lappend lines [join [list vsb vds vgs {*}$columns] \t]
    return [join $lines \n]
}

# Turn one process's rawfiles into a file a geometry and temperature.
proc ::bitsiz::gmid::convert {folder process directory kit} {
    variable temperatures
    variable columns
    variable raw_figures
    set count [llength $raw_figures]
    set geometries [geometries]
    set vgs [axis vgs]
    set vsb [axis vsb]
    set vds [axis vds]
    set points [expr {[llength $vgs] * [llength $vsb]}]
    set variables [expr {1 + $count * [llength $geometries]}]
    set names {}
    set index 0
    foreach geometry $geometries {
        lappend names {*}[saved [incr index] [lindex $geometry 0]]
    }
    set pattern [join [lrepeat [llength $columns] %.5g] \t]

    foreach temp $temperatures {
        array unset chunk
        foreach drain $vds {
            set raw [file join $folder [raw_name $temp $drain]]
            set values [read_raw $raw $names $points]
            set drain_text [format %.4g $drain]
            for {set row 0} {$row < $points} {incr row} {
                set first [expr {$row * $variables}]
                set gate [lindex $vgs [expr {$row % [llength $vgs]}]]
                set bulk [expr {$row / [llength $vgs]}]
                if {abs([lindex $values $first] - $gate) > 1e-6} {
                    error "$raw: point $row has the gate at [lindex $values $first], expected $gate"
                }
                set prefix "[format %.4g [lindex $vsb $bulk]]\t$drain_text\t[format %.4g $gate]"
                # A pfet is swept with its terminals mirrored about its
                # source, so magnitudes are kept. The model reports overlap
                # capacitances apart from the intrinsic ones, and the drain's
                # junction as capbd.
                set start [expr {$first + 1}]
                for {set g 0} {$g < [llength $geometries]} {incr g} {
                    lassign [lrange $values $start [incr start $count]-1] \
                        id gm gds gmbs vth cgg cgs cgd cdd cgso cgdo cgbo capbd
                    append chunk($g,$bulk) $prefix \t [format $pattern [expr {abs($id)}] \
                        [expr {abs($gm)}] [expr {abs($gds)}] [expr {abs($gmbs)}] [expr {abs($vth)}] \
                        [expr {$cgg + $cgso + $cgdo + $cgbo}] [expr {$cgso - $cgs}] \
                        [expr {$cgdo - $cgd}] [expr {$cdd + $cgdo + $capbd}]] \n
                }
            }
        }

        set g 0
        foreach geometry $geometries {
            lassign $geometry device l w
            set path [path $process $temp $device $l $w $directory]
            file mkdir [file dirname $path]
            set channel [open $path w]
            puts $channel [header $process $temp $device $l $w $kit]
            for {set bulk 0} {$bulk < [llength $vsb]} {incr bulk} {
                puts -nonewline $channel $chunk($g,$bulk)
            }
            close $channel
            incr g
        }
    }
}

# Tables of one process corner: one ngspice run, then a file a geometry
# and temperature.
proc ::bitsiz::gmid::build {process args} {
    variable processes
    set options [::bitsiz::options $args [dict create -directory $::bitsiz::gmid::directory \
        -kit ""]]
    set directory [file normalize [dict get $options -directory]]
    set kit [dict get $options -kit]
    if {$kit eq ""} {
        set kit $::bitsiz::ngspice::kit
    }
    if {$process ni $processes} {
        error "process '$process' is not one of $processes"
    }
    check_grid

    set folder [file join $directory runs $process]
    set result [::bitsiz::ngspice::run $folder [deck $process $kit]]
    if {[dict get $result status] || [llength [dict get $result errors]]} {
        set tail [join [lrange [split [string trim [dict get $result output]] \n] end-10 end] \n]
        error "table sweep of $process failed:\n$tail"
    }
    convert $folder $process $directory $kit
    file delete -force $folder
    if {![llength [glob -nocomplain -directory [file dirname $folder] *]]} {
        file delete [file dirname $folder]
    }
}

# Every process corner side by side, each in a tclsh of its own, so that
# the conversion of one runs beside the sweeps of the others.
proc ::bitsiz::gmid::build_all {args} {
    variable processes
    set options [::bitsiz::options $args [dict create -directory $::bitsiz::gmid::directory \
        -processes $processes -workers "" -kit ""]]
    set directory [file normalize [dict get $options -directory]]
    foreach process [dict get $options -processes] {
        if {$process ni $processes} {
            error "process '$process' is not one of $processes"
        }
    }
    set command [file join $::bitsiz::root bin bitsiz]
    set jobs {}
    foreach process [dict get $options -processes] {
        set line [list [info nameofexecutable] $command tables --processes $process \
            --directory $directory]
        if {[dict get $options -kit] ne ""} {
            lappend line --kit [dict get $options -kit]
        }
        lappend jobs [list [file join $directory workers $process] $line]
    }
    set failed {}
    foreach process [dict get $options -processes] \
            outcome [::bitsiz::ngspice::commands $jobs [dict get $options -workers]] {
        lassign $outcome status output
        if {$status} {
            lappend failed "$process: [string trim $output]"
        }
    }
    file delete -force [file join $directory workers]
    if {[llength $failed]} {
        error "tables failed for [llength $failed] of [llength $jobs] processes\n[join $failed \n]"
    }
    return [llength $jobs]
}

# what a build holds, read by make and by the tests
proc ::bitsiz::gmid::write_index {directory processes seconds kit} {
    variable temperatures
    variable lengths
    variable grid
    set channel [open [file join $directory index.tcl] w]
    puts $channel "# written by bitsiz tables"
    puts $channel [list kit $kit]
    puts $channel [list processes $processes]
    puts $channel [list temperatures $temperatures]
    puts $channel [list lengths $lengths]
    puts $channel [list widths $::bitsiz::cells::finger_widths]
    puts $channel [list grid $grid]
    puts $channel [list ngspice_processes [llength $processes]]
    puts $channel [list seconds $seconds]
    close $channel
}

# Read a table file. Every row must sit on the grid its header names, in
# order, so a truncated or garbled file fails with its line number.
proc ::bitsiz::gmid::read_table {path} {
    variable columns
    if {![file readable $path]} {
        error "no table $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set meta [dict create]
    set number 0
    set lines [split $text \n]
    set expected [join [list vsb vds vgs {*}$columns] \t]
    foreach line $lines {
        incr number
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {$line eq $expected} {
            break
        }
        if {$line eq ""} {
            continue
        }
        set fields [split $line \t]
        set key [lindex $fields 0]
        if {[string is double -strict $key]} {
            error "$path:$number: a row comes before the column line '$expected'"
        }
        if {$key in {vsb vds vgs}} {
            set values [lrange $fields 1 end]
            foreach value $values {
                if {![string is double -strict $value]} {
                    error "$path:$number: '$value' is not a number"
                }
            }
            if {[llength $values] < 2} {
                error "$path:$number: the $key axis needs two values at least"
            }
            foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
                if {$high <= $low} {
                    error "$path:$number: the $key axis does not rise at $high"
                }
            }
            dict set meta $key $values
        } elseif {[llength $fields] % 2 == 0 && [llength $fields]} {
            dict set meta {*}$fields
        } else {
            error "$path:$number: cannot read '$line'"
        }
    }
    if {$line ne $expected} {
        error "$path: no column line '$expected'"
    }
    foreach key {device process temp l_um w_um vsb vds vgs} {
        if {![dict exists $meta $key]} {
            error "$path: the header has no $key"
        }
    }

    set vsb [dict get $meta vsb]
    set vds [dict get $meta vds]
    set vgs [dict get $meta vgs]
    set width [expr {3 + [llength $columns]}]
    set data [dict create]
    set rows 0
    set total [expr {[llength $vsb] * [llength $vds] * [llength $vgs]}]
    foreach line [lrange $lines $number end] {
        incr number
        if {$line eq ""} {
            continue
        }
        if {$rows >= $total} {
            error "$path:$number: a row beyond the $total of the grid"
        }
        set fields [split $line \t]
        if {[llength $fields] != $width} {
            error "$path:$number: [llength $fields] fields, expected $width"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path:$number: '$field' is not a number"
            }
        }
        set gate [expr {$rows % [llength $vgs]}]
        set drain [expr {($rows / [llength $vgs]) % [llength $vds]}]
        set bulk [expr {$rows / ([llength $vgs] * [llength $vds])}]
        lassign $fields s d g
        if {abs($s - [lindex $vsb $bulk]) > 1e-6 || abs($d - [lindex $vds $drain]) > 1e-6
                || abs($g - [lindex $vgs $gate]) > 1e-6} {
            error "$path:$number: point $s $d $g is off the grid, expected\
                [lindex $vsb $bulk] [lindex $vds $drain] [lindex $vgs $gate]"
        }
        foreach column $columns value [lrange $fields 3 end] {
            dict lappend data "$bulk,$drain,$column" $value
        }
        incr rows
    }
    if {$rows != $total} {
        error "$path: truncated after line $number, $rows of $total rows"
    }
    dict set meta data $data
    dict set meta path $path
    return $meta
}

# A table by its key, read once.
proc ::bitsiz::gmid::table {device l w process temp {directory ""}} {
    variable cache
    variable lengths
    variable least_length
    if {![dict exists $lengths $device]} {
        error "no tables of device '$device', only of [join [dict keys $lengths] { and }]"
    }
    if {$l < [dict get $least_length $device]} {
        error "$device L $l um is under its least length, [dict get $least_length $device] um"
    }
    if {[lsearch -real [dict get $lengths $device] $l] < 0} {
        error "$device has no table at L $l um; the tables hold L [dict get $lengths $device] um"
    }
    if {[lsearch -real $::bitsiz::cells::finger_widths $w] < 0} {
        error "$device has no table at W $w um; the tables hold W $::bitsiz::cells::finger_widths um"
    }
    set path [path $process $temp $device $l $w $directory]
    if {![dict exists $cache $path]} {
        set read [read_table $path]
        foreach {key value} [list device $device process $process temp $temp l_um $l w_um $w] {
            set found [dict get $read $key]
            if {[string is double -strict $value] ? $found != $value : $found ne $value} {
                error "$path holds $key $found, expected $value"
            }
        }
        dict set cache $path $read
    }
    return [dict get $cache $path]
}

# Indices of up to four grid points about x, for a cubic through them.
proc ::bitsiz::gmid::stencil {axis x name} {
    set count [llength $axis]
    set first [lindex $axis 0]
    set last [lindex $axis end]
    if {$x < $first - 1e-9 || $x > $last + 1e-9} {
        error "$name $x V is off the table's grid, $first to $last V"
    }
    # the last i below count - 2 whose next point lies under x
    set low 0
    set high [expr {$count - 2}]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $axis $middle+1] < $x} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    set i $low
    if {$count <= 4} {
        set low 0
        set high [expr {$count - 1}]
    } else {
        set low [expr {max(0, min($i - 1, $count - 4))}]
        set high [expr {$low + 3}]
    }
    set indices {}
    for {set k $low} {$k <= $high} {incr k} {
        lappend indices $k
    }
    return $indices
}

proc ::bitsiz::gmid::lagrange {xs ys x} {
    set sum 0.0
    set n [llength $xs]
    for {set i 0} {$i < $n} {incr i} {
        set term [lindex $ys $i]
        set xi [lindex $xs $i]
        for {set j 0} {$j < $n} {incr j} {
            if {$j != $i} {
                set xj [lindex $xs $j]
                set term [expr {$term * ($x - $xj) / ($xi - $xj)}]
            }
        }
        set sum [expr {$sum + $term}]
    }
    return $sum
}

# Exponential figures are interpolated in their logarithm, where they are
# nearly straight; a stencil that holds a value of zero or less is not.
proc ::bitsiz::gmid::interpolate {column xs ys x} {
    variable log_columns
    if {$column in $log_columns} {
        set logs {}
        foreach y $ys {
            if {$y <= 0} {
                return [lagrange $xs $ys $x]
            }
            lappend logs [expr {log($y)}]
        }
        return [expr {exp([lagrange $xs $logs $x])}]
    }
    return [lagrange $xs $ys $x]
}

proc ::bitsiz::gmid::curve {table bulk drain column} {
    dict get $table data "$bulk,$drain,$column"
}

# columns of one gate curve at vgs, every column unless named
proc ::bitsiz::gmid::on_curve {table bulk drain vgs {wanted ""}} {
    variable columns
    variable read_points
    if {$wanted eq ""} {
        set wanted $columns
    }
    set key [list [dict get $table path] $bulk $drain $vgs $wanted]
    if {[dict exists $read_points $key]} {
        return [dict get $read_points $key]
    }
    if {[dict size $read_points] > 200000} {
        set read_points [dict create]
    }
    set axis [dict get $table vgs]
    set indices [stencil $axis $vgs VGS]
    set xs {}
    foreach k $indices {
        lappend xs [lindex $axis $k]
    }
    set point [dict create vgs $vgs]
    foreach column $wanted {
        set values [curve $table $bulk $drain $column]
        set ys {}
        foreach k $indices {
            lappend ys [lindex $values $k]
        }
        dict set point $column [interpolate $column $xs $ys $vgs]
    }
    dict set read_points $key $point
    return $point
}

# The gate voltage on one curve where a figure meets a target, within the
# run of the sweep, from its top down, over which the figure is monotonic.
# The leakage floor at the bottom of a current curve and the rising side of
# a gm/ID curve are left out this way.
proc ::bitsiz::gmid::solve_gate {table bulk drain target figure what scale unit} {
    variable settings
    set axis [dict get $table vgs]
    variable runs
    set values [curve_figure $table $bulk $drain $figure]
    set rising [expr {$figure eq "id"}]
    set top [expr {[llength $values] - 1}]
    set key [list [dict get $table path] $bulk $drain $figure]
    if {[dict exists $runs $key]} {
        set bottom [dict get $runs $key]
    } else {
        set bottom $top
        while {$bottom > 0} {
            set below [lindex $values $bottom-1]
            set here [lindex $values $bottom]
            if {$rising ? ($below >= $here) : ($below <= $here)} {
                break
            }
            incr bottom -1
        }
        dict set runs $key $bottom
    }
    set least [lindex $values [expr {$rising ? $bottom : $top}]]
    set greatest [lindex $values [expr {$rising ? $top : $bottom}]]
    if {$bottom == $top || $target < $least || $target > $greatest} {
        set side [expr {$target > $greatest ? "above" : "below"}]
        error [format "%s %.4g %s is %s the table's grid curve at VDS %s V and VSB %s V,\
            which runs from %.4g to %.4g %s between VGS %s and %s V (%s)" $what [expr {$target / $scale}] \
            $unit $side [lindex [dict get $table vds] $drain] [lindex [dict get $table vsb] $bulk] \
            [expr {$least / $scale}] [expr {$greatest / $scale}] $unit [lindex $axis $bottom] \
            [lindex $axis $top] [dict get $table path]]
    }
    # the last k below top - 1 whose next value has not reached the target
    set k $bottom
    set high [expr {$top - 1}]
    while {$k < $high} {
        set middle [expr {($k + $high) / 2}]
        set next [lindex $values $middle+1]
        if {$rising ? $next < $target : $next > $target} {
            set k [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }

    # a current curve is inverted directly, its gate voltage a cubic in log ID
    set low [expr {max($bottom, min($k - 1, $top - 3))}]
    if {$rising && [lindex $values $low] > 0} {
        set xs {}
        set ys {}
        for {set index $low} {$index <= min($top, $low + 3)} {incr index} {
            lappend xs [expr {log([lindex $values $index])}]
            lappend ys [lindex $axis $index]
        }
        return [lagrange $xs $ys [expr {log($target)}]]
    }

    set lower [lindex $axis $k]
    set upper [lindex $axis $k+1]
    for {set i 0} {$i < [dict get $settings bisections]} {incr i} {
        set middle [expr {($lower + $upper) / 2.0}]
        set value [figure_at $table $bulk $drain $figure $middle]
        if {$rising ? ($value < $target) : ($value > $target)} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    return [expr {($lower + $upper) / 2.0}]
}

proc ::bitsiz::gmid::curve_figure {table bulk drain figure} {
    if {$figure eq "gmid"} {
        set values {}
        foreach gm [curve $table $bulk $drain gm] id [curve $table $bulk $drain id] {
            lappend values [expr {$id > 0 ? $gm / $id : 0.0}]
        }
        return $values
    }
    return [curve $table $bulk $drain $figure]
}

proc ::bitsiz::gmid::figure_at {table bulk drain figure vgs} {
    if {$figure eq "gmid"} {
        set point [on_curve $table $bulk $drain $vgs {gm id}]
        return [expr {[dict get $point gm] / [dict get $point id]}]
    }
    dict get [on_curve $table $bulk $drain $vgs [list $figure]] $figure
}

# Figures of one finger at a bias, given one of -vgs, -density (ID/W in
# A/um) or -gmid (per volt), with -vds and -vsb. Figures are in A, S, V
# and F.
proc ::bitsiz::gmid::lookup {table args} {
    variable columns
    set options [::bitsiz::options $args {-vds "" -vsb 0 -vgs "" -density "" -gmid ""}]
    dict with options {}
    set given {}
    foreach key {-vgs -density -gmid} {
        if {[dict get $options $key] ne ""} {
            lappend given $key
        }
    }
    if {[llength $given] != 1} {
        error "give exactly one of -vgs, -density and -gmid"
    }
    foreach key [list -vds -vsb {*}$given] {
        if {![string is double -strict [dict get $options $key]]} {
            error "$key '[dict get $options $key]' is not a number"
        }
    }
    set w [dict get $table w_um]
    set drains [stencil [dict get $table vds] ${-vds} VDS]
    set bulks [stencil [dict get $table vsb] ${-vsb} VSB]

    if {[catch {points $table $given $options $bulks $drains} by_bulk]} {
        error "lookup at VDS ${-vds} V and VSB ${-vsb} V: $by_bulk"
    }
    set point [blend $by_bulk [dict get $table vsb] $bulks ${-vsb}]
    dict set point vds ${-vds}
    dict set point vsb ${-vsb}
    dict set point density [expr {[dict get $point id] / $w}]
    dict set point gmid [expr {[dict get $point gm] / [dict get $point id]}]
    return $point
}

# the stencil's curves solved for the gate and blended across VDS
proc ::bitsiz::gmid::points {table given options bulks drains} {
    dict with options {}
    set w [dict get $table w_um]
    set by_bulk {}
    foreach bulk $bulks {
        set by_drain {}
        foreach drain $drains {
            switch -- [lindex $given 0] {
                -vgs {
                    set gate ${-vgs}
                }
                -density {
                    set gate [solve_gate $table $bulk $drain [expr {${-density} * $w}] id \
                        "current density" $w A/um]
                }
                -gmid {
                    set gate [solve_gate $table $bulk $drain ${-gmid} gmid gm/ID 1 "per V"]
                }
            }
            lappend by_drain [on_curve $table $bulk $drain $gate]
        }
        lappend by_bulk [blend $by_drain [dict get $table vds] $drains ${-vds}]
    }
    return $by_bulk
}

proc ::bitsiz::gmid::blend {points axis indices x} {
    variable columns
    set xs {}
    foreach k $indices {
        lappend xs [lindex $axis $k]
    }
    set point [dict create]
    foreach column [list vgs {*}$columns] {
        set ys {}
        foreach p $points {
            lappend ys [dict get $p $column]
        }
        dict set point $column [interpolate $column $xs $ys $x]
    }
    return $point
}

# A diode-connected finger, VDS equal to VGS, at a finger current.
proc ::bitsiz::gmid::diode {table current {vsb 0}} {
    variable settings
    set w [dict get $table w_um]
    set vds 0.5
    for {set i 0} {$i < [dict get $settings settle_iterations]} {incr i} {
        set point [lookup $table -density [expr {$current / $w}] -vds $vds -vsb $vsb]
        set step [expr {[dict get $point vgs] - $vds}]
        set vds [dict get $point vgs]
        if {abs($step) < [dict get $settings settle_volts]} {
            return [lookup $table -density [expr {$current / $w}] -vds $vds -vsb $vsb]
        }
    }
    error "diode of [dict get $table path] did not settle in [dict get $settings settle_iterations] steps"
}

# the pair of value and label with the greatest value, the first of equals
proc ::bitsiz::gmid::greatest {pairs} {
    if {![llength $pairs]} {
        error "nothing to pick the greatest of"
    }
    set best [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        if {[lindex $pair 0] > [lindex $best 0]} {
            set best $pair
        }
    }
    return $best
}

# the pair of value and label with the least value, the first of equals
proc ::bitsiz::gmid::least {pairs} {
    if {![llength $pairs]} {
        error "nothing to pick the least of"
    }
    set best [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        if {[lindex $pair 0] < [lindex $best 0]} {
            set best $pair
        }
    }
    return $best
}

proc ::bitsiz::gmid::thermal_voltage {temp} {
    expr {8.617333262e-5 * ($temp + 273.15)}
}

# The slope factor n from the steepest decade of current on one gate curve
# of the grid, which is where the swing S = n UT ln 10 is least.
proc ::bitsiz::gmid::slope_factor {table drain bulk} {
    set vgs [dict get $table vgs]
    set ids [curve $table $bulk $drain id]
    set swings {}
    for {set k 0} {$k < [llength $ids]} {incr k} {
        set start [lindex $ids $k]
        if {$start <= 0} {
            continue
        }
        set goal [expr {10.0 * $start}]
        for {set j [expr {$k + 1}]} {$j < [llength $ids]} {incr j} {
            set low [lindex $ids $j-1]
            set high [lindex $ids $j]
            if {$low > 0 && $low <= $goal && $goal <= $high} {
                set fraction [expr {log($goal / $low) / log($high / $low)}]
                set gate [expr {[lindex $vgs $j-1] + $fraction * ([lindex $vgs $j] - [lindex $vgs $j-1])}]
                lappend swings [list [expr {$gate - [lindex $vgs $k]}] [lindex $vgs $k]]
                break
            }
        }
    }
    lassign [least $swings] swing gate
    set ut [thermal_voltage [dict get $table temp]]
    dict create n [expr {$swing / ($ut * log(10.0))}] swing $swing vgs $gate ut $ut
}

# The greatest gm/ID along one gate curve, and the gate voltage it sits at.
proc ::bitsiz::gmid::greatest_gmid {table vds vsb} {
    set pairs {}
    foreach gate [dict get $table vgs] {
        lappend pairs [list [dict get [lookup $table -vgs $gate -vds $vds -vsb $vsb] gmid] $gate]
    }
    return [greatest $pairs]
}
