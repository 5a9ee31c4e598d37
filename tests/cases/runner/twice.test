package require tcltest
namespace import ::tcltest::*
configure {*}$argv

test twice-1 {a case that fails} -body {
    expr {1 + 1}
} -result 3

test twice-1 {another case of the same name, which passes} -body {
    expr {1 + 1}
} -result 2

test twice-2 {a case of its own name} -body {
    expr {1 + 1}
} -result 2

test twice-3 {a case that passes} -body {
    expr {1 + 1}
} -result 2

test twice-3 {another that passes under the same name} -body {
    expr {1 + 1}
} -result 2

test twice-4 {a case that passes} -body {
    expr {1 + 1}
} -result 2

test twice-4 {another of the same name, which fails} -body {
    expr {1 + 1}
} -result 3

cleanupTests
