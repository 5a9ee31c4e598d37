package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases runner]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bitsiz-runner-[pid]]
file delete -force $scratch
file mkdir $scratch

# run all.tcl on a folder of the named case files
proc run {name files misses args} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    foreach file $files {
        file copy [file join $::cases $file] $folder
    }
    set status [catch {
        exec [info nameofexecutable] [file join $::here all.tcl] \
            -dir $folder -misses [file join $::cases $misses] {*}$args 2>@1
    } output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

proc closing {output} {
    return [lindex [split [string trimright $output \n] \n] end]
}

test runner-1.1 {a listed failing case passes the run} -body {
    lassign [run listed {sample.test} misses.failing] status output
    list $status [closing $output] [regexp -line {^1 listed misses$} $output]
} -result {0 {1 passed, 0 failed} 1}

test runner-1.2 {a listed case that passes fails the run} -body {
    lassign [run passing {sample.test} misses.passing] status output
    list $status [closing $output] \
        [regexp -line {^listed miss passed: sample.test sample-1, remove it} $output]
} -result {1 {0 passed, 1 failed} 1}

test runner-1.3 {an unlisted failure fails the run} -body {
    lassign [run unlisted {sample.test} misses.empty] status output
    list $status [closing $output] [regexp -line {^==== sample-2 FAILED$} $output]
} -result {1 {1 passed, 1 failed} 1}

test runner-1.4 {a garbled misses line fails the run} -body {
    lassign [run garbled {sample.test} misses.garbled] status output
    list $status [closing $output] [regexp -line {misses.garbled:2: cannot parse} $output]
} -result {1 {1 passed, 1 failed} 1}

test runner-1.5 {a file that stops early fails without stopping the rest} -body {
    lassign [run broken {broken.test sample.test} misses.failing] status output
    list $status [closing $output] \
        [regexp -line {^broken.test: stopped before its summary$} $output] \
        [regexp -line {^sample.test: 1 passed, 0 failed} $output]
} -result {1 {2 passed, 1 failed} 1 1}

test runner-1.6 {a listed case that never ran fails the run} -body {
    lassign [run absent {broken.test} misses.failing] status output
    list $status [closing $output] \
        [regexp -line {^listed miss did not run: sample.test sample-2} $output]
} -result {1 {1 passed, 2 failed} 1}

test runner-1.7 {a skipped case fails the run} -body {
    lassign [run skipped {skipping.test} misses.empty] status output
    list $status [closing $output] \
        [regexp -line {^skipping.test: 1 skipped, counted as failed$} $output]
} -result {1 {1 passed, 1 failed} 1}

test runner-1.8 {-files runs only the matching files, and their misses alone} -body {
    lassign [run subset {broken.test skipping.test sample.test} misses.failing -files sk*.test] \
        status output
    list $status [closing $output] [regexp {broken.test|sample.test} $output]
} -result {1 {1 passed, 1 failed} 0}

# a failure followed by a pass under the same name would otherwise leave only the pass
test runner-1.10 {two cases of one name fail the run, in either order of their results} -body {
    lassign [run twice {twice.test} misses.empty] status output
    list $status [regexp -line {^twice.test: more than one case is named twice-1, counted as failed$} $output] \
        [regexp -line {^twice.test: more than one case is named twice-3, counted as failed$} $output] \
        [regexp -line {^twice.test: more than one case is named twice-4, counted as failed$} $output] \
        [regexp -line {^twice.test: more than one case is named twice-2} $output]
} -result {1 1 1 1 0}

test runner-1.9 {-files that matches nothing fails the run} -body {
    lassign [run none {sample.test} misses.empty -files delay.test] status output
    list $status [closing $output] [regexp -line {^no test file matches delay.test} $output]
} -result {1 {0 passed, 1 failed} 1}

file delete -force $scratch
cleanupTests
