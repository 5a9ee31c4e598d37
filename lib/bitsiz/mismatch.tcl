namespace eval ::bitsiz::mismatch {
    variable kind "bitsiz mismatch 1"
    variable path [file join $::bitsiz::root build tables mismatch.tcl]
    variable devices {nfet_01v8_lvt pfet_01v8_lvt}
    variable process tt
    variable temp 27
    variable seed 1
    variable count 300
    variable w_um 1
    variable vds 0.6
    variable overdrive 0.3

    # a spread under this (V, or a fraction of beta) counts as none
    variable least_spread 1e-9

    # The kit divides its mismatch draw by sqrt(l w mult), and mult reaches
    # nothing else, so a reference instance with this mult is nominal to
    # within nanovolts.
    variable reference_mult 1e12

    # The reference's threshold moves by about a millivolt between the two
    # operating points, so the gate is held to this against the second.
    variable gate_tolerance 0.01

    variable fields {avt_mv_um avt_se abeta_pct_um abeta_se sigma_vt_mv vt_mv}
}

proc ::bitsiz::mismatch::lengths {device} {
    variable devices
    if {$device ni $devices} {
        error "no mismatch coefficients of device '$device', only of [join $devices { and }]"
    }
    dict get $::bitsiz::gmid::lengths $device
}

# every geometry of the run, in deck order, with its instances' names
proc ::bitsiz::mismatch::geometries {count} {
    variable devices
    set geometries {}
    set index 0
    set gate 0
    foreach device $devices {
        foreach l [lengths $device] {
            incr gate
            set names {}
            for {set i 0} {$i < $count} {incr i} {
                lappend names x[incr index]
            }
            lappend geometries [dict create device $device l $l gate $gate names $names]
        }
    }
    return $geometries
}

proc ::bitsiz::mismatch::figure {name device figure} {
    return "@m.$name.msky130_fd_pr__$device\[$figure\]"
}

# One deck holds every instance. A first operating point reads each
# length's nominal threshold from its reference instance, the gates are
# moved to that threshold plus the overdrive, and the second operating
# point is listed with 'show', because saving the instances' figures costs
# more than the rest of the run.
proc ::bitsiz::mismatch::deck {count seed {kit ""} {switch 1}} {
    variable process
    variable temp
    variable w_um
    variable vds
    variable overdrive
    variable reference_mult
    set lines [list "bitsiz mismatch coefficients, $process, $temp C"]
    set found 0
    foreach line [::bitsiz::ngspice::models $process $kit] {
        if {[regexp -nocase {^\.param\s+MC_MM_SWITCH\s*=} $line]} {
            set line ".param MC_MM_SWITCH=$switch"
            incr found
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "the $process section of the kit sets MC_MM_SWITCH $found times, expected once"
    }
    lappend lines ".option seed=$seed" ".temp $temp" "" \
        "vdn dn 0 $vds" "vdp dp 0 [expr {-$vds}]"

    set control {}
    set report {}
    foreach geometry [geometries $count] {
        dict with geometry {}
        set sign [expr {[string match n* $device] ? 1 : -1}]
        set drain [expr {$sign > 0 ? "dn" : "dp"}]
        set nodes "$drain g$gate 0 0"
        lappend lines "" "vg$gate g$gate 0 [expr {$sign * 0.6}]" \
            "xref$gate $nodes sky130_fd_pr__$device l=$l w=$w_um nf=1 mult=$reference_mult"
        foreach name $names {
            lappend lines "$name $nodes sky130_fd_pr__$device l=$l w=$w_um nf=1"
        }
        lappend control \
            "let gate$gate = $sign * (abs(@m.xref$gate.msky130_fd_pr__$device\[vth\]) + $overdrive)" \
            "alter vg$gate dc = \$&gate$gate"
        lappend report "let applied$gate = v(g$gate)" "print applied$gate"
    }
    lappend lines "" ".control" "op" {*}$control "op" "show m : vth id gm" {*}$report \
        ".endc" ".end"
    return "[join $lines \n]\n"
}

# Figures of every transistor that 'show' lists, by instance name. The
# listing gives names cut to 21 characters and six digits, so each
# instance is known by the part of its name before the model's.
proc ::bitsiz::mismatch::listed {output} {
    set figures [dict create]
    set names {}
    set number 0
    foreach line [split $output \n] {
        incr number
        if {[regexp {^\s*device\s+(.*)$} $line -> row]} {
            set names {}
            foreach entry $row {
                if {![regexp {^m\.([^.]+)\.} $entry -> name]} {
                    error "line $number of the listing: cannot read the device '$entry'"
                }
                if {[dict exists $figures $name]} {
                    error "line $number of the listing: $name is listed twice"
                }
                lappend names $name
                dict set figures $name {}
            }
        } elseif {[regexp {^\s*(vth|id|gm)\s+(.*)$} $line -> key row]} {
            if {[llength $row] != [llength $names]} {
                error "line $number of the listing: [llength $row] values of $key for\
                    [llength $names] devices"
            }
            foreach name $names value $row {
                if {![string is double -strict $value]} {
                    error "line $number of the listing: $key of $name is '$value'"
                }
                dict set figures $name $key $value
            }
        }
    }
    return $figures
}

proc ::bitsiz::mismatch::instance {figures name} {
    if {![dict exists $figures $name]} {
        error "the listing has no instance $name"
    }
    set held [dict get $figures $name]
    set sample {}
    foreach key {vth id gm} {
        if {![dict exists $held $key]} {
            error "the listing has no $key of $name"
        }
        lappend sample [expr {abs([dict get $held $key])}]
    }
    return $sample
}

proc ::bitsiz::mismatch::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc ::bitsiz::mismatch::deviation {values} {
    set mean [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ([llength $values] - 1))}
}

# Coefficients of one geometry from its instances, each a list of VT (V),
# ID (A) and gm (S) in magnitudes. The pair coefficients are sqrt(2) times
# a single device's sigma times sqrt(W L).
proc ::bitsiz::mismatch::coefficients_of {samples w l {what "samples"}} {
    variable least_spread
    set count [llength $samples]
    if {$count < 3} {
        error "$what: $count instances, need at least 3 for a sigma"
    }
    foreach value [list $w $l] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$what: W and L must be positive numbers, got '$w' and '$l'"
        }
    }
    set vts {}
    set ids {}
    set gms {}
    foreach sample $samples {
        if {[llength $sample] != 3} {
            error "$what: sample '$sample' is not VT, ID and gm"
        }
        lassign $sample vt id gm
        foreach value $sample {
            if {![string is double -strict $value]} {
                error "$what: '$value' is not a number"
            }
        }
        if {$id <= 0 || $gm <= 0} {
            error "$what: an instance has ID $id A and gm $gm S, both must be positive"
        }
        lappend vts $vt
        lappend ids $id
        lappend gms $gm
    }

    set sigma_vt [deviation $vts]
    if {$sigma_vt < $least_spread} {
        error "$what: no spread in VT over $count instances; the mismatch draw is off"
    }

    # beta's share is what is left of the current once VT's share is taken out
    set vt_mean [mean $vts]
    set id_mean [mean $ids]
    set gmid [expr {[mean $gms] / $id_mean}]
    set betas {}
    foreach vt $vts id $ids {
        lappend betas [expr {($id - $id_mean) / $id_mean + $gmid * ($vt - $vt_mean)}]
    }
    set sigma_beta [deviation $betas]
    if {$sigma_beta < $least_spread} {
        error "$what: no spread in beta over $count instances"
    }
    set covariance 0.0
    foreach vt $vts beta $betas {
        set covariance [expr {$covariance + ($vt - $vt_mean) * $beta}]
    }
    set correlation [expr {$covariance / ($count - 1) / ($sigma_vt * $sigma_beta)}]

    set area [expr {sqrt($w * $l)}]
    set avt [expr {sqrt(2.0) * $sigma_vt * $area * 1e3}]
    set abeta [expr {sqrt(2.0) * $sigma_beta * $area * 1e2}]
    set error [expr {1.0 / sqrt(2.0 * ($count - 1))}]
    dict create avt_mv_um $avt avt_se [expr {$avt * $error}] \
        abeta_pct_um $abeta abeta_se [expr {$abeta * $error}] \
        sigma_vt_mv [expr {$sigma_vt * 1e3}] vt_mv [expr {abs($vt_mean) * 1e3}] \
        correlation $correlation
}

# Run the Monte Carlo and write the coefficient file.
proc ::bitsiz::mismatch::build {args} {
    variable seed
    variable count
    variable w_um
    variable overdrive
    variable process
    variable temp
    variable vds
    variable kind
    variable gate_tolerance
    set options [::bitsiz::options $args [dict create \
        -directory $::bitsiz::gmid::directory -kit "" -count $count -seed $seed -switch 1]]
    dict with options {}
    if {![string is integer -strict ${-count}] || ${-count} < 3} {
        error "count '${-count}' must be an integer of at least 3"
    }
    if {![string is integer -strict ${-seed}]} {
        error "seed '${-seed}' must be an integer"
    }
    if {${-switch} ni {0 1}} {
        error "switch '${-switch}' must be 1 or 0"
    }
    set kit [expr {${-kit} eq "" ? $::bitsiz::ngspice::kit : ${-kit}}]
    set directory [file normalize ${-directory}]
    set deck [deck ${-count} ${-seed} $kit ${-switch}]

    set folder [file join $directory runs mismatch]
    set result [::bitsiz::ngspice::run $folder $deck]
    if {[dict get $result status] || [llength [dict get $result errors]]} {
        set tail [join [lrange [split [string trim [dict get $result output]] \n] end-10 end] \n]
        error "mismatch run failed:\n$tail"
    }
    set figures [listed [dict get $result output]]
    set applied [dict get $result figures]

    set coefficients [dict create]
    foreach geometry [geometries ${-count}] {
        dict with geometry {}
        set what "$device L $l um"
        set nominal [lindex [instance $figures xref$gate] 0]
        if {![dict exists $applied applied$gate]} {
            error "$what: the run printed no gate voltage"
        }
        set gate_v [dict get $applied applied$gate]
        if {abs(abs($gate_v) - $nominal - $overdrive) > $gate_tolerance} {
            error "$what: the gate sits at $gate_v V, not $overdrive V above VT $nominal V"
        }
        set samples [lmap name $names {instance $figures $name}]
        dict set coefficients $device $l [coefficients_of $samples $w_um $l $what]
    }

    set path [file join $directory mismatch.tcl]
    file mkdir $directory
    set channel [open $path.new w]
    puts $channel "# written by bitsiz tables"
    puts $channel [list kind $kind]
    foreach {key value} [list kit $kit process $process temp $temp seed ${-seed} count ${-count} \
            w_um $w_um vds $vds overdrive $overdrive] {
        puts $channel [list $key $value]
    }
    puts $channel "devices \{"
    dict for {device by_length} $coefficients {
        puts $channel "    $device \{"
        dict for {l figures} $by_length {
            set line {}
            dict for {key value} $figures {
                lappend line $key [format %.6g $value]
            }
            puts $channel "        [list $l $line]"
        }
        puts $channel "    \}"
    }
    puts $channel "\}"
    close $channel
    file rename -force $path.new $path

    file delete -force $folder
    if {![llength [glob -nocomplain -directory [file dirname $folder] *]]} {
        file delete [file dirname $folder]
    }
    return $path
}

# Read and check a coefficient file.
proc ::bitsiz::mismatch::read {{file ""}} {
    variable path
    variable kind
    variable devices
    variable fields
    if {$file eq ""} {
        set file $path
    }
    if {![file readable $file]} {
        error "no mismatch coefficients $file; run 'bitsiz tables'"
    }
    if {[catch {::bitsiz::data::read_dict $file} data]} {
        error "$file: $data"
    }
    if {![dict exists $data kind] || [dict get $data kind] ne $kind} {
        error "$file is not a mismatch file (kind '[expr {[dict exists $data kind] ? [dict get $data kind] : ""}]')"
    }
    foreach key {seed count w_um devices} {
        if {![dict exists $data $key]} {
            error "$file has no $key"
        }
    }
    if {![string is integer -strict [dict get $data count]] || [dict get $data count] < 3} {
        error "$file: count '[dict get $data count]' is not an integer of at least 3"
    }
    if {[catch {dict size [dict get $data devices]}]} {
        error "$file: devices is not a dict"
    }
    foreach device $devices {
        if {![dict exists $data devices $device]} {
            error "$file has no device $device"
        }
        set held [dict get $data devices $device]
        if {[catch {dict size $held}]} {
            error "$file: $device is not a dict of lengths"
        }
        foreach l [lengths $device] {
            set found [lsearch -real [dict keys $held] $l]
            if {$found < 0} {
                error "$file has no $device at L $l um"
            }
            set figures [dict get $held [lindex [dict keys $held] $found]]
            if {[catch {dict size $figures}]} {
                error "$file: $device L $l um is not a dict"
            }
            foreach field $fields {
                if {![dict exists $figures $field]} {
                    error "$file: $device L $l um has no $field"
                }
                set value [dict get $figures $field]
                if {![string is double -strict $value] || $value <= 0} {
                    error "$file: $device L $l um has $field '$value', not a positive number"
                }
            }
            if {![dict exists $figures correlation]} {
                error "$file: $device L $l um has no correlation"
            }
            set value [dict get $figures correlation]
            if {![string is double -strict $value] || abs($value) > 1} {
                error "$file: $device L $l um has correlation '$value', not a number from -1 to 1"
            }
        }
    }
    dict set data path $file
    return $data
}

# A_VT (mV um) and A_beta (% um) with their standard errors, and the
# correlation of the two shares, at a table length. A length that the file
# does not hold is refused.
proc ::bitsiz::mismatch::coefficients {data device l} {
    set known [lengths $device]
    if {![string is double -strict $l]} {
        error "L '$l' is not a number"
    }
    set held [dict get $data devices $device]
    set found [lsearch -real [dict keys $held] $l]
    if {$found < 0} {
        error "$device has no mismatch coefficients at L $l um; they are held at L [join $known {, }] um"
    }
    set figures [dict get $held [lindex [dict keys $held] $found]]
    dict filter $figures key avt_mv_um avt_se abeta_pct_um abeta_se correlation
}

# Sigma of the VT difference (V) and of the beta difference over beta of a
# matched pair, each side W x L in fingers, and their correlation. The kit
# draws a threshold shift alone, so the two move together, and an offset
# taken as a sum of squares without the correlation is wrong.
proc ::bitsiz::mismatch::pair_sigma {data device w l fingers} {
    foreach value [list $w $l] {
        if {![string is double -strict $value] || $value <= 0} {
            error "W and L must be positive numbers, got '$w' and '$l'"
        }
    }
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "fingers '$fingers' must be a positive integer"
    }
    set figures [coefficients $data $device $l]
    set root [expr {sqrt($w * $l * $fingers)}]
    dict create vt_v [expr {[dict get $figures avt_mv_um] * 1e-3 / $root}] \
        beta [expr {[dict get $figures abeta_pct_um] * 1e-2 / $root}] \
        correlation [dict get $figures correlation]
}
