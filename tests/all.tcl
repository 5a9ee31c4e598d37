set folder [file dirname [file normalize [info script]]]
set missfile ""
set pattern *.test
foreach {option value} $argv {
    switch -- $option {
        -dir {set folder [file normalize $value]}
        -misses {set missfile [file normalize $value]}
        -files {set pattern $value}
        default {
            puts stderr "usage: tclsh all.tcl ?-dir FOLDER? ?-misses FILE? ?-files GLOB?"
            exit 2
        }
    }
}
if {$missfile eq ""} {
    set missfile [file join $folder misses]
}

set passed 0
set failed 0
set missed 0
set misses {}
set found {}

# listed misses
if {[file exists $missfile]} {
    set channel [open $missfile r]
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+\.test)\s+(\S+)\s+(\S.*)$} $line -> file case reason]} {
            puts "$missfile:$number: cannot parse '$line', expected FILE CASE REASON"
            incr failed
            continue
        }
        dict set misses "$file $case" $reason
    }
    close $channel
}

# run each file in its own tclsh so that an error or exit in one spares the rest
set wrapper {
    package require tcltest
    tcltest::configure -verbose {body pass skip error}
    set argv {}
    set argv0 $::env(BITSIZ_TEST_FILE)
    source $argv0
}
set paths [lsort [glob -nocomplain -directory $folder $pattern]]
if {[llength $paths] == 0} {
    puts "no test file matches $pattern in $folder"
    incr failed
}
foreach path $paths {
    set file [file tail $path]
    set env(BITSIZ_TEST_FILE) $path
    set status [catch {exec [info nameofexecutable] << $wrapper 2>@1} output]

    # failure reports of listed misses are kept quiet
    set results {}
    set duplicates {}
    set current ""
    foreach line [split $output \n] {
        if {$current ne ""} {
            lappend report $line
            if {$line eq "==== $current FAILED"} {
                if {[dict exists $results $current]} {
                    lappend duplicates $current
                }
                dict set results $current failed
                if {![dict exists $misses "$file $current"]} {
                    puts [join $report \n]
                }
                set current ""
            }
        } elseif {[regexp {^==== (\S+) .*FAILED$} $line -> case]} {
            set current $case
            set report [list $line]
        } elseif {[regexp {^\+\+\+\+ (\S+) (PASSED|SKIPPED)} $line -> case result]} {
            if {[dict exists $results $case]} {
                lappend duplicates $case
            }
            dict set results $case [string tolower $result]
        } elseif {$line ne "" && ![regexp {^\S+:\s+Total\s+\d} $line]} {
            puts $line
        }
    }
    if {$current ne ""} {
        puts [join $report \n]
    }

    set counts {passed 0 failed 0 skipped 0 missed 0}
    dict for {case result} $results {
        set key "$file $case"
        if {[dict exists $misses $key]} {
            dict set found $key 1
            if {$result eq "failed"} {
                puts "listed miss: $key ([dict get $misses $key])"
                dict incr counts missed
                continue
            }
            puts "listed miss $result: $key, remove it from [file tail $missfile]"
            dict incr counts failed
            continue
        }
        dict incr counts $result
    }

    # a name that two cases share hides one of their results
    foreach case [lsort -unique $duplicates] {
        puts "$file: more than one case is named $case, counted as failed"
        dict incr counts failed
    }

    # a file that stops early has no tcltest summary line
    if {![regexp {Total\s+\d+\s+Passed} $output]} {
        puts "$file: stopped before its summary"
        dict incr counts failed
    } elseif {$status} {
        puts "$file: exited with an error after its summary"
        dict incr counts failed
    }

    puts [format "%s: %d passed, %d failed, %d skipped, %d listed misses" $file \
        {*}[dict values $counts]]

    # a case that did not run judged nothing, so it counts as failed
    if {[dict get $counts skipped]} {
        puts "$file: [dict get $counts skipped] skipped, counted as failed"
    }
    incr passed [dict get $counts passed]
    incr failed [expr {[dict get $counts failed] + [dict get $counts skipped]}]
    incr missed [dict get $counts missed]
}

dict for {key reason} $misses {
    if {![string match $pattern [lindex $key 0]]} {
        continue
    }
    if {![dict exists $found $key]} {
        puts "listed miss did not run: $key, remove it from [file tail $missfile]"
        incr failed
    }
}

puts "$missed listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
