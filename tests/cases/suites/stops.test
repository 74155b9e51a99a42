package require tcltest
namespace import tcltest::*

test suite-before-exit {a case before the file exits} -body {
    expr {2 + 2}
} -result 4

exit 3

test suite-after-exit {a case after the exit, never reached} -body {
    expr {3 + 3}
} -result 6

cleanupTests
