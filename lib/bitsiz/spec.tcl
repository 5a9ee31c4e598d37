namespace eval ::bitsiz::spec {
    variable blocks {zcd strongarm}
    variable kits {sky130A}

    # plausible range of every key of a block, ends included
    variable ranges
    dict set ranges zcd {
        supply_v.nominal    {0.5 1.98}
        supply_v.low        {0.5 1.98}
        supply_v.high       {0.5 1.98}
        supply_v.stretch    {0.5 1.98}
        temp_c.min          {-55 27}
        temp_c.max          {27 150}
        vcm_v               {0.2 1.5}
        slope_v_per_ms.max  {1e-4 1e4}
        slope_v_per_ms.min  {1e-4 1e4}
        dispersion_ns       {0.1 1e4}
        gain_db.min         {0 120}
        gain_db.stretch     {0 120}
        stage_bandwidth_mhz {0.01 1000}
        offset_sigma_mv     {0.01 100}
        current_ua          {0.001 1000}
        area_um2            {1 1e6}
        jitter_rms_ns       {0.001 1e4}
        bias.bits           {1 12 integer}
        bias.iref_na        {1 10000}
        load_ff             {0 1000}
    }
    dict set ranges strongarm {
        supply_v.nominal    {0.5 1.98}
        supply_v.low        {0.5 1.98}
        supply_v.high       {0.5 1.98}
        temp_c.min          {-55 27}
        temp_c.max          {27 150}
        vcm_v               {0.2 1.5}
        input_mv            {0.001 100}
        clock_mhz           {0.001 1000}
        decision_time_ns    {0.001 1e4}
        offset_sigma_mv     {0.01 100}
        current_ua          {0.001 1000}
        area_um2            {1 1e6}
        load_ff             {0 1000}
    }

    # keys held against each other, checked in this order
    variable orders
    dict set orders zcd {
        {slope_v_per_ms.min < slope_v_per_ms.max}
        {supply_v.stretch < supply_v.low}
        {supply_v.low < supply_v.nominal}
        {supply_v.nominal < supply_v.high}
        {vcm_v < supply_v.stretch}
        {vcm_v < supply_v.low}
        {vcm_v < supply_v.nominal}
        {vcm_v < supply_v.high}
        {temp_c.min < temp_c.max}
        {gain_db.min <= gain_db.stretch}
    }
    dict set orders strongarm {
        {supply_v.low < supply_v.nominal}
        {supply_v.nominal < supply_v.high}
        {vcm_v < supply_v.low}
        {vcm_v < supply_v.nominal}
        {vcm_v < supply_v.high}
        {temp_c.min < temp_c.max}
    }
}

# The words of a request file, as read_dict reads them. The list is kept
# rather than made a dict, so that a key given twice can be refused.
proc ::bitsiz::spec::words {path} {
    if {![file readable $path] || [file isdirectory $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set body {}
    set header 1
    foreach line [split $text \n] {
        if {$header && [regexp {^\s*(#.*)?$} $line]} {
            continue
        }
        set header 0
        append body $line \n
    }

    if {[catch {llength $body} count] || $count % 2} {
        error "$path does not hold a dict"
    }
    return $body
}

proc ::bitsiz::spec::unique {path words prefix} {
    set seen {}
    foreach {key value} $words {
        if {[dict exists $seen $key]} {
            error "$path: key '$prefix$key' is given twice"
        }
        dict set seen $key 1
    }
}

# The number a value stands for, or an error naming its key. Only plain
# decimal numbers are taken, because Tcl would also read hex, Inf and NaN,
# and would compare a word such as 08 as a string.
proc ::bitsiz::spec::number {path key value {integer ""}} {
    if {$integer eq "integer"} {
        if {![regexp {^[-+]?[0-9]+$} $value]} {
            error "$path: $key '$value' is not an integer"
        }
        scan $value %d number
        return $number
    }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$path: $key '$value' is not a number"
    }
    scan $value %g number
    return $number
}

# one value of a block against its range, returning its number
proc ::bitsiz::spec::check_value {block key value {path request}} {
    variable ranges
    if {![dict exists $ranges $block $key]} {
        error "$path: block $block has no key '$key'"
    }
    lassign [dict get $ranges $block $key] least greatest integer
    set number [number $path $key $value $integer]
    if {$number < $least || $number > $greatest} {
        error "$path: $key $value is outside $least to $greatest"
    }
    return $number
}

proc ::bitsiz::spec::keys {block} {
    variable ranges
    dict keys [dict get $ranges $block]
}

proc ::bitsiz::spec::read {path} {
    variable blocks
    variable kits
    variable ranges
    variable orders

    set words [words $path]
    unique $path $words ""
    set request [dict create {*}$words]

    if {![dict exists $request block]} {
        error "$path: missing key 'block'"
    }
    set block [dict get $request block]
    if {$block ni $blocks} {
        error "$path: block '$block' is not one of [join $blocks {, }]"
    }
    if {[dict exists $request process] && [dict get $request process] ni $kits} {
        error "$path: process '[dict get $request process]' is not a kit Bitsiz sizes for\
            ([join $kits {, }])"
    }

    # the block's keys, top level then within each group
    set table [dict get $ranges $block]
    set groups [dict create]
    foreach dotted [dict keys $table] {
        set parts [split $dotted .]
        if {[llength $parts] == 1} {
            dict set groups $dotted {}
        } else {
            dict lappend groups [lindex $parts 0] [lindex $parts 1]
        }
    }
    foreach key [dict keys $request] {
        if {$key ni {block process} && ![dict exists $groups $key]} {
            error "$path: unknown key '$key' for block $block,\
                expected one of: block, process, [join [dict keys $groups] {, }]"
        }
    }
    dict for {key members} $groups {
        if {![dict exists $request $key]} {
            error "$path: missing key '$key'"
        }
        if {$members eq {}} {
            continue
        }
        set inner [dict get $request $key]
        if {[catch {llength $inner} count] || $count % 2} {
            error "$path: $key '$inner' is not a dict of [join $members {, }]"
        }
        unique $path $inner $key.
        foreach member [dict keys $inner] {
            if {$member ni $members} {
                error "$path: unknown key '$key.$member', expected one of:\
                    [join [lmap name $members {string cat $key. $name}] {, }]"
            }
        }
        foreach member $members {
            if {![dict exists $inner $member]} {
                error "$path: missing key '$key.$member'"
            }
        }
    }

    # numbers and ranges
    set numbers [dict create]
    foreach dotted [dict keys $table] {
        set value [dict get $request {*}[split $dotted .]]
        dict set numbers $dotted [check_value $block $dotted $value $path]
    }

    # keys against each other
    foreach order [dict get $orders $block] {
        lassign $order lesser relation greater
        set low [dict get $numbers $lesser]
        set high [dict get $numbers $greater]
        set written "$lesser [dict get $request {*}[split $lesser .]]"
        set against "$greater [dict get $request {*}[split $greater .]]"
        if {$relation eq "<" && !($low < $high)} {
            error "$path: $written must be below $against"
        }
        if {$relation eq "<=" && $low > $high} {
            error "$path: $written must not be above $against"
        }
    }
    return $request
}

proc ::bitsiz::spec::command {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: bitsiz check REQUEST"
    }
    set path [lindex $arguments 0]
    set request [read $path]
    puts "$path: a valid request of block [dict get $request block]"
}
