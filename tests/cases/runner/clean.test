# Case of tests/runner.test: both tests run and pass

package require tcltest 2.5
namespace import ::tcltest::*

test first {a test that runs} -body {expr {1 + 1}} -result 2
test second {another test that runs} -body {string length abc} -result 3

cleanupTests
