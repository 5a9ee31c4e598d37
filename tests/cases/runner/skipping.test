package require tcltest
namespace import ::tcltest::*
configure {*}$argv

testConstraint never 0

test skipping-1 {a case that passes} -body {
    expr {1 + 1}
} -result 2

test skipping-2 {a case whose constraint never holds} -constraints never -body {
    expr {1 + 1}
} -result 2

cleanupTests
