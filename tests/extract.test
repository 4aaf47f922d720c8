# Tests of the rs_int fix on extracted netlists

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root ladis extract.tcl]
set cases [file join $root tests cases]
set fixtures [file join $root tests fixtures]
set scratch [file join $root build tests extract]
file mkdir $scratch

proc slurp {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path wb]
    puts -nonewline $channel $text
    close $channel
}

# fix a case into the scratch folder and return {count text}
proc fixed {input args} {
    set output [file join $::scratch [file rootname [file tail $input]].out.spice]
    file delete $output
    set count [::ladis::extract::fix $input $output {*}$args]
    return [list $count [slurp $output]]
}

proc refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return accepted
    }
    return [list [dict get $options -errorcode] $message]
}

set note "* ladis/extract.tcl: rs_int given in Ohm*um^2 on %d kit diodes\
    (sky130_fd_pr__diode_pw2nd_05v5 981, sky130_fd_pr__diode_pd2nw_05v5 600)"

# the extracted fixture
test extract-1.1 {every kit diode of the fixture gets its rs_int, the rest stays} -body {
    set input [slurp [file join $fixtures probe_pair.spice]]
    set lines [split $input \n]
    set expected [join [linsert [lmap line $lines {
        switch -glob -- $line {
            {X* sky130_fd_pr__diode_pw2nd_05v5 *} {string cat $line " rs_int=981"}
            {X* sky130_fd_pr__diode_pd2nw_05v5 *} {string cat $line " rs_int=600"}
            default {set line}
        }
    }] 1 [format $note 2]] \n]
    expr {[fixed [file join $fixtures probe_pair.spice]] eq [list 2 $expected]}
} -result 1

test extract-1.2 {the fixture's diode lines come out as expected} -body {
    lsearch -all -inline [split [lindex [fixed [file join $fixtures probe_pair.spice]] 1] \n] X*
} -result {{X0 vss pad sky130_fd_pr__diode_pw2nd_05v5 perim=180 area=2000 rs_int=981} {X1 pad vdd sky130_fd_pr__diode_pd2nw_05v5 perim=180 area=2000 rs_int=600}}

test extract-1.3 {a second pass changes nothing} -body {
    set once [file join $scratch once.spice]
    set twice [file join $scratch twice.spice]
    ::ladis::extract::fix [file join $fixtures probe_pair.spice] $once
    ::ladis::extract::fix $once $twice
    expr {[slurp $once] eq [slurp $twice]}
} -result 1

test extract-1.4 {CRLF line endings are kept, on the note too} -body {
    set input [file join $scratch crlf.spice]
    spill $input [string map [list \n \r\n] [slurp [file join $fixtures probe_pair.spice]]]
    set text [lindex [fixed $input] 1]
    list [regexp {[^\r]\n} $text] [lindex [split $text \n] 1]
} -result [list 0 "[format $note 2]\r"]

test extract-1.5 {the command line writes the same file} -body {
    set output [file join $scratch command.spice]
    set message [exec [info nameofexecutable] [file join $root ladis extract.tcl] \
        [file join $fixtures probe_pair.spice] $output]
    list $message [expr {[slurp $output] eq [lindex [fixed [file join $fixtures probe_pair.spice]] 1]}]
} -match glob -result {{*command.spice: rs_int set on 2 kit diodes} 1}

# existing values and continuation lines
test extract-2.1 {an existing rs_int is replaced in place} -body {
    lindex [fixed [file join $cases extract_rs_int.spice]] 1
} -result "* input cell with rs_int already on its diodes
[format $note 3]
.subckt rs_cell pad guard vdd vss
X0 guard pad sky130_fd_pr__diode_pw2nd_05v5 perim=180 area=2000 rs_int=981
X1 pad guard sky130_fd_pr__diode_pd2nw_05v5 perim = 180 rs_int = 600 area = 2000
X2 guard vdd sky130_fd_pr__diode_pd2nw_05v5 RS_INT=600 perim=400 area=10000
R0 pad gate 1k
.ends rs_cell
"

test extract-2.2 {continuation lines: added to the last line, or replaced where it stands} -body {
    fixed [file join $cases extract_continuation.spice]
} -result [list 3 "* input cell with diode instances over several lines
[format $note 3]
.subckt wrapped_cell pad guard vss
X0 guard pad
+ sky130_fd_pr__diode_pw2nd_05v5
* generator's note between the continuation lines
+ perim=180
+ area=2000 rs_int=981
X1 pad guard sky130_fd_pr__diode_pd2nw_05v5 perim=180
+ area=2000 rs_int=600
X2 guard vss sky130_fd_pr__diode_pw2nd_05v5 area=10000 perim=400
+rs_int=981
Cw0 pad
+ vss 1.2e-14
.ends wrapped_cell
"]

test extract-2.3 {a netlist without a kit diode passes with -allow-none} -body {
    fixed [file join $cases extract_none.spice] -allow-none
} -result [list 0 "* cell without a kit diode
[format $note 0]
.subckt plain_cell a b
R0 a b 10k
C0 b 0 1p
.ends plain_cell
"]

# refusals
test extract-3.1 {a missing file is refused} -body {
    refusal {::ladis::extract::fix [file join $cases nokit.spice] [file join $scratch x.spice]}
} -match glob -result {{LADIS EXTRACT} {extract */nokit.spice: no such netlist}}

test extract-3.2 {an empty file is refused} -body {
    refusal {::ladis::extract::fix [file join $cases extract_empty.spice] [file join $scratch x.spice]}
} -match glob -result {{LADIS EXTRACT} {extract */extract_empty.spice: empty netlist}}

test extract-3.3 {a netlist without a kit diode is refused} -body {
    refusal {::ladis::extract::fix [file join $cases extract_none.spice] [file join $scratch x.spice]}
} -match glob -result {{LADIS EXTRACT} {extract */extract_none.spice: no sky130_fd_pr__diode_pw2nd_05v5 or *}}

set number 3
foreach {case reason} {
    extract_missing_node  {expected name, anode, cathode and model, got 3 words}
    extract_area_metres   {area 2e-9 is not in um^2}
    extract_no_area       {no area}
    extract_other_diode   {model sky130_fd_pr__diode_pw2nd_11v0 has no known rs_int}
} {
    test extract-3.[incr number] "refused: $case" -body {
        refusal {::ladis::extract::fix [file join $cases $case.spice] [file join $scratch x.spice]}
    } -match glob -result [list {LADIS EXTRACT} "extract */$case.spice:3: cannot parse the kit diode line: $reason"]
}

test extract-3.10 {a continuation line with nothing before it is refused} -body {
    refusal {::ladis::extract::fix [file join $cases extract_orphan.spice] [file join $scratch x.spice]}
} -match glob -result {{LADIS EXTRACT} {extract */extract_orphan.spice:2: continuation line with no line to continue}}

test extract-3.11 {a refusal writes no output} -body {
    set output [file join $scratch refused.spice]
    file delete $output
    catch {::ladis::extract::fix [file join $cases extract_no_area.spice] $output}
    list [file exists $output] [glob -nocomplain -directory $scratch *.tmp*]
} -result {0 {}}

test extract-3.12 {the command line exits non-zero on a refusal} -body {
    list [catch {exec [info nameofexecutable] [file join $root ladis extract.tcl] \
        [file join $cases extract_none.spice] [file join $scratch x.spice]} message] $message
} -match glob -result {1 {extract */extract_none.spice: no sky130_fd_pr__diode_pw2nd_05v5 or *}}

cleanupTests
