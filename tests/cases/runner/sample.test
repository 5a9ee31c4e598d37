package require tcltest
namespace import ::tcltest::*
configure {*}$argv

test sample-1 {a case that passes} -body {
    expr {1 + 1}
} -result 2

test sample-2 {a case that fails} -body {
    expr {1 + 1}
} -result 3

cleanupTests
