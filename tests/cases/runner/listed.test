# One passing test and one that fails, for the listed-miss cases

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

test holds {this one passes} -body {expr {1 + 1}} -result 2
test known-miss {this one fails} -body {expr {1 + 1}} -result 3

cleanupTests
