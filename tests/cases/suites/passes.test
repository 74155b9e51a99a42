package require tcltest
namespace import tcltest::*

test suite-passes {a case that passes} -body {
    expr {1 + 1}
} -result 2

cleanupTests
