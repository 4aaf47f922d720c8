# Tests of the determinism check

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests determinism.tcl]
set cases [file join $root tests cases determinism]
set scratch [file join $root build tests determinism.[pid]]

proc pair {name {expected {*.txt}}} {
    global cases
    set folder [file join $cases $name]
    ::determinism::compare [file join $folder one] [file join $folder two] $expected
}

# compare

test same {equal folders pass and count their files} -body {
    pair same
} -result 2

test spacing {one extra space fails, though the tokens agree} -body {
    pair spacing
} -returnCodes error -result "determinism: a.txt differs at byte offset 4 (line 1)"

test order {the first differing file is named, then the rest} -body {
    pair order
} -returnCodes error -result "determinism: a.txt differs at byte offset 4 (line 3)\ndeterminism: 1 more files differ:\n  b.txt differs at byte offset 2 (line 1)"

test extra-first {a file only in the first generation fails} -body {
    pair extra
} -returnCodes error -match glob -result "determinism: c.txt is only in */extra/one"

test extra-second {a file only in the second generation fails} -body {
    set folder [file join $cases extra]
    ::determinism::compare [file join $folder two] [file join $folder one] {*.txt}
} -returnCodes error -match glob -result "determinism: c.txt is only in */extra/one"

test expected-missing {a view group missing from both generations fails} -body {
    pair same {*.txt *.lef}
} -returnCodes error -match glob -result "determinism: no file *.lef in */same/one"

test folder-missing {a missing generation folder fails} -body {
    ::determinism::compare [file join $cases same one] [file join $cases same three] {*.txt}
} -returnCodes error -match glob -result "determinism: generation folder */same/three is missing"

test empty {two empty generations fail} -setup {
    file mkdir [file join $scratch empty one] [file join $scratch empty two]
} -body {
    ::determinism::compare [file join $scratch empty one] [file join $scratch empty two] {}
} -cleanup {
    file delete -force [file join $scratch empty]
} -returnCodes error -result "determinism: neither generation wrote a file"

# whole check

test usage {an unknown option or a missing one fails} -body {
    list [catch {::determinism::run -build x -table y} first] $first \
        [catch {::determinism::run -build x} second] $second
} -result {1 {determinism: unknown option -table; usage: determinism.tcl -build DIR -tables DIR} 1 {usage: determinism.tcl -build DIR -tables DIR}}

test tables-missing {a table folder that is not there fails before any run} -body {
    ::determinism::run -build [file join $scratch missing] -tables [file join $scratch nowhere]
} -returnCodes error -match glob -result "determinism: table folder */nowhere is missing"

test tables-empty {a generation that fails is a failure of the check} -setup {
    file mkdir [file join $scratch no_tables]
} -body {
    ::determinism::run -build [file join $scratch empty_run] -tables [file join $scratch no_tables]
} -cleanup {
    file delete -force [file join $scratch no_tables] [file join $scratch empty_run]
} -returnCodes error -match glob -result "determinism: generation into */empty_run/one failed: *no table*"

# the check run on a copy of the project with one patch applied
proc patched_run {name} {
    global root scratch cases
    set copy [file join $scratch $name]
    file mkdir $copy [file join $copy tests]
    foreach part [concat $::determinism::sources char] {
        file copy [file join $root $part] [file join $copy $part]
    }
    file copy [file join $root tests determinism.tcl] [file join $copy tests determinism.tcl]
    exec patch -s -p1 -d $copy -i [file join $cases $name.patch]
    set code [catch {exec tclsh [file join $copy tests determinism.tcl] \
        -build [file join $copy build determinism] -tables [file join $copy char] 2>@1} message]
    file delete -force $copy
    return [list $code [lindex [split $message \n] 0]]
}

# The size files of the copy carry the time of writing. The first of them
# must be named.
test stamp {a time stamp in one emitter fails the check} -body {
    lassign [patched_run stamp] code first
    list $code [string match {determinism: views/blocks/guarded_input/predicted.tcl differs at byte offset * (line 2)} $first]
} -result {1 1}

test root-path {a view that carries the project's folder fails the check} -body {
    lassign [patched_run root_path] code first
    list $code [string match {determinism: views/blocks/guarded_input/predicted.tcl differs at byte offset * (line 1)} $first]
} -result {1 1}

file delete -force $scratch
cleanupTests
