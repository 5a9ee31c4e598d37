namespace eval ::bitsiz::data {}

# Read a file that holds one Tcl dict. Leading lines starting with '#' are
# comments; the rest is parsed as a list and never evaluated.
proc ::bitsiz::data::read_dict {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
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
    return [dict create {*}$body]
}
