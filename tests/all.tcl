# Runs tests/*.test, each in its own tclsh: tclsh tests/all.tcl ?GLOB? ?tcltest options?
#
# A skipped test fails the run. tcltest counts the tests that -match or -skip
# leave out as skipped too, so a run of part of a file fails as well.
# A failing test that signoff/pending lists as ladis:misses:NAME is printed
# as a listed miss and does not fail the run; on a run of every file, a
# listed test that no longer fails does.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set pattern *.test
set options {}
if {[llength $argv] > 0 && ![string match -* [lindex $argv 0]]} {
    set pattern [file tail [lindex $argv 0]]
    set options [lrange $argv 1 end]
} else {
    set options $argv
}
if {![string match *.test $pattern]} {
    append pattern .test
}
set timeout [expr {[info exists env(LADIS_TEST_TIMEOUT)] ? $env(LADIS_TEST_TIMEOUT) : 900}]

proc collect {channel} {
    global output done
    append output [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set done [expr {[catch {close $channel} message options] ? $options : {}}]
    }
}

proc run_file {path} {
    global output done timeout options
    set output {}
    set done {}
    set command [list | [info nameofexecutable] $path -verbose bpes {*}$options 2>@1]
    set channel [open $command r]
    set pid [pid $channel]
    fconfigure $channel -blocking 0 -translation auto
    fileevent $channel readable [list collect $channel]
    set timer [after [expr {$timeout * 1000}] [list set done timeout]]
    vwait done
    after cancel $timer

    if {$done eq "timeout"} {
        foreach process $pid {catch {exec kill $process}}
        catch {close $channel}
        return [list error "timed out after $timeout s" $output]
    }
    set pattern {(?n)^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)\s*$}
    set counts [regexp -all -inline $pattern $output]
    if {[llength $counts] == 0} {
        set reason "no tcltest summary"
        if {$done ne {}} {
            append reason ", exit [lindex [dict get $done -errorcode] end]"
        }
        return [list error $reason $output]
    }
    lassign [lrange $counts end-4 end] - total passed skipped failed
    if {$done ne {} && $failed == 0} {
        return [list error "exit status [lindex [dict get $done -errorcode] end]" $output]
    }
    set held {}
    foreach {- name reason} [regexp -all -inline -line {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $output] {
        lappend held "$name ($reason)"
    }
    if {[llength $held] < $skipped} {
        lappend held "[expr {$skipped - [llength $held]}] not named (left out by -match or -skip)"
    }
    return [list counts [list $passed $failed $skipped $held] $output]
}

cd $root
set files [lsort [glob -nocomplain -directory $here -types f $pattern]]
if {[llength $files] == 0} {
    puts "no test file matches tests/$pattern"
    puts "0 passed, 0 failed"
    exit 1
}

# listed misses of the pending list
set listed {}
set pending [file join $root signoff pending]
if {[file exists $pending]} {
    set channel [open $pending]
    foreach line [split [read $channel] \n] {
        if {[regexp {^ladis:misses:([^\s*]+)\s} $line - test]} {
            lappend listed $test
        }
    }
    close $channel
}

set passed 0
set failed 0
set skipped 0
set errored {}
set held {}
set missed {}
set recovered {}
foreach path $files {
    set name [file tail $path]
    set start [clock milliseconds]
    lassign [run_file $path] kind result log
    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]

    # a file that did not finish counts as one failure
    if {$kind eq "error"} {
        lappend errored $name
        incr failed
        puts "$name: ERROR, $result ($seconds s)"
        puts [string trimright $log]
        continue
    }
    lassign $result file_passed file_failed file_skipped file_held
    set failing {}
    foreach {- test} [regexp -all -inline -line {^==== (\S+) FAILED$} $log] {
        lappend failing $test
    }
    foreach test [lsort -unique $failing] {
        if {$test in $listed} {
            lappend missed "$name: $test"
            incr file_failed -1
        }
    }
    foreach {- test} [regexp -all -inline -line {^\+\+\+\+ (\S+) PASSED$} $log] {
        if {$test in $listed} {
            lappend recovered "$name: $test"
            incr file_failed
        }
    }
    foreach test $file_held {
        lappend held "$name: $test"
    }
    incr passed $file_passed
    incr failed $file_failed
    incr skipped $file_skipped
    puts "$name: $file_passed passed, $file_failed failed, $file_skipped skipped ($seconds s)"
    if {$file_failed > 0} {
        puts [string trimright $log]
    }
}

if {[llength $errored] > 0} {
    puts "files that did not finish: [join $errored {, }]"
}
if {[llength $held] > 0} {
    puts "skipped tests, which fail the run:"
    foreach test $held {
        puts "  $test"
    }
}
if {[llength $missed] > 0} {
    puts "listed misses (signoff/pending), which do not fail the run:"
    foreach test $missed {
        puts "  $test"
    }
}
if {[llength $recovered] > 0} {
    puts "listed misses that now pass, which fail the run until their rows go:"
    foreach test $recovered {
        puts "  $test"
    }
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $skipped > 0 || $passed == 0}]
