package require tcltest
namespace import tcltest::*

test suite-listed {a failing case that the misses file lists} -body {
    expr {1 + 1}
} -result 3

test suite-unlisted {a failing case that the misses file does not list} -body {
    expr {1 + 1}
} -result 4

cleanupTests
