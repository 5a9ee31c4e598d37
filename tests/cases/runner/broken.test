package require tcltest
namespace import ::tcltest::*
configure {*}$argv

test broken-1 {a case that passes before the file stops} -body {
    expr {2 * 2}
} -result 4

error "stops before its summary"
