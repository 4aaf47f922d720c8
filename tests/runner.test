# Tests of the test runner tests/all.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests runner.[pid]]

# all.tcl run on a folder that holds only the given cases
proc run_cases {args} {
    global root scratch pending_rows
    set folder [file join $scratch tests]
    file delete -force $scratch
    file mkdir $folder
    if {[info exists pending_rows]} {
        file mkdir [file join $scratch signoff]
        set channel [open [file join $scratch signoff pending] w]
        puts $channel $pending_rows
        close $channel
    }
    file copy [file join $root tests all.tcl] $folder
    foreach name $args {
        file copy [file join $root tests cases runner $name.test] $folder
    }
    set code [catch {exec [info nameofexecutable] [file join $folder all.tcl] 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    file delete -force $scratch
    return [list $code [lindex [split [string trimright $output] \n] end] $output]
}

test clean {two passing tests pass the run} -body {
    lrange [run_cases clean] 0 1
} -result {0 {2 passed, 0 failed, 0 skipped}}

test skip-one {one skipped test fails the run and is named} -body {
    lassign [run_cases clean skip_one] code last output
    list $code $last [string match "*skipped tests, which fail the run:\n  skip_one.test: held (notset)*" $output]
} -result {1 {3 passed, 0 failed, 1 skipped} 1}

test crash {a file that stops before its summary fails the run} -body {
    lassign [run_cases clean crash] code last output
    list $code $last [string match "*crash.test: ERROR, no tcltest summary*" $output]
} -result {1 {2 passed, 1 failed, 0 skipped} 1}

test listed-miss {a failing test listed in signoff/pending is printed and does not fail the run} -setup {
    set pending_rows "# open items\nladis:misses:known-miss               the case fails on purpose"
} -body {
    lassign [run_cases clean listed] code last output
    list $code $last [string match "*listed misses (signoff/pending)*\n  listed.test: known-miss*" $output]
} -cleanup {
    unset pending_rows
} -result {0 {3 passed, 0 failed, 0 skipped} 1}

test unlisted-miss {the same failing test without its row fails the run} -body {
    lrange [run_cases clean listed] 0 1
} -result {1 {3 passed, 1 failed, 0 skipped}}

test listed-passes {a listed test that passes fails the run and is named} -setup {
    set pending_rows "ladis:misses:holds    listed although it passes"
} -body {
    lassign [run_cases clean listed] code last output
    list $code [string match "*now pass*\n  listed.test: holds*" $output]
} -cleanup {
    unset pending_rows
} -result {1 1}

cleanupTests
