# Case of tests/runner.test: the file stops before tcltest prints its summary

package require tcltest 2.5
namespace import ::tcltest::*

test first {a test that runs} -body {expr {1 + 1}} -result 2
error "stopped before the summary"
