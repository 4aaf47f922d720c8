# Case of tests/runner.test: one test runs, one is held by a constraint

package require tcltest 2.5
namespace import ::tcltest::*

test runs {a test that runs} -body {expr {1 + 1}} -result 2
test held {a test held by a constraint that is never set} -constraints notset -body {expr 1} -result 1

cleanupTests
