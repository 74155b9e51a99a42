package require tcltest
namespace import tcltest::*

test suite-before-error {a case before the file's own error} -body {
    expr {5 + 5}
} -result 10

error "a line of the file itself fails"

test suite-after-error {a case after the error, never reached} -body {
    expr {6 + 6}
} -result 12

cleanupTests
