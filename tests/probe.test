# Probes of the rs_int fix: the resistor-fed anode and the known-answer pad current

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root ladis extract.tcl]
source [file join $root ladis tables.tcl]
set scratch [file join $root build tests probe]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set library [file join $pdk sky130A libs.tech combined sky130.lib.spice]

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ngspice runs, each in its own folder, all at once

proc launch {name deck} {
    global scratch runs
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    spill [file join $folder deck.sp] $deck
    set here [pwd]
    cd $folder
    set channel [open [list | ngspice -b deck.sp 2>@1] r]
    cd $here
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $name $channel]
    dict set runs $name {}
}

proc collect {name channel} {
    global logs status
    append logs($name) [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set status($name) [expr {[catch {close $channel} message] ? "ngspice: $message" : "ok"}]
    }
}

# Value printed as "key = number" by a finished run. A run that failed,
# printed an error or lacks the value is an error, never a figure.
proc figure {name key} {
    global logs status
    while {![info exists status($name)]} {
        vwait status($name)
    }
    set log $logs($name)
    if {$status($name) ne "ok"} {
        error "run $name: $status($name)"
    }
    set trouble {(?im)^.*(error|aborted|singular matrix|timestep too small|stepping failed).*$}
    if {[regexp $trouble $log line]} {
        error "run $name: $line"
    }
    if {![regexp -line "^[string map {( \\( ) \\)} $key] = (\\S+)\\s*$" $log -> value]
            || ![string is double -strict $value]} {
        error "run $name: no value for $key"
    }
    return $value
}

file delete -force $scratch
file mkdir $scratch

# resistor-fed anode, as found at the design review
set anode_cell [file join $root tests cases probe_anode.spice]
set anode_fixed [file join $scratch probe_anode.fixed.spice]
::ladis::extract::fix $anode_cell $anode_fixed

# The cathode sits at 2.5 V, so the junction has no bias when the node solves
# right. 3.3 V gives the same wrong 0.155 V with the kit's rs_int.
foreach {name netlist} [list anode_kit $anode_cell anode_fixed $anode_fixed] {
    launch $name "* resistor-fed anode of a 2000 um^2 diode_pw2nd_05v5, cathode at 2.5 V
.lib $library tt
.include $netlist
.temp 27
vfeed feed 0 2.5
rfeed feed anode 66k
vcathode cathode 0 2.5
x1 anode cathode probe_anode
.control
set num_threads=1
op
print v(anode)
.endc
.end
"
}

# known answer: pad-side pair of the extracted fixture, guard 20 mV off
set pair_cell [file join $root tests fixtures probe_pair.spice]
set pair_fixed [file join $scratch probe_pair.fixed.spice]
::ladis::extract::fix $pair_cell $pair_fixed
set pad 1.65
set step 0.02
foreach {name netlist} [list pair_kit $pair_cell pair $pair_fixed] {
    launch $name "* pad current of the pad-side pair with the guard 20 mV above and below the pad
.lib $library tt
.include $netlist
.temp 27
.options gmin=1e-16 abstol=1e-16 chgtol=1e-16
vpad pad 0 $pad
vguard guard 0 [expr {$pad + $step}]
* probe_pair: diode_pd2nw_05v5 from pad to guard and diode_pw2nd_05v5 from guard
* to pad, each 2000 um^2 and 180 um. Both its wells and the substrate are the guard.
x1 pad guard guard probe_pair
.control
set num_threads=1
op
let above = -i(vpad)
print above
alter vguard dc=[expr {$pad - $step}]
op
let below = -i(vpad)
print below
.endc
.end
"
}

# Diode lines of the fixed fixture as {model area perim}
proc pair_diodes {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    foreach line [lsearch -all -inline -regexp $lines {^[xX].*sky130_fd_pr__diode_}] {
        set instance [::ladis::extract::parse $line]
        set model [string map {sky130_fd_pr__ {}} [dict get $instance model]]
        set parameters [dict get $instance parameters]
        lappend result [list $model [dict get $parameters area] [dict get $parameters perim]]
    }
    return $result
}

# Current from the pad into the pair, from the tables, for guard - pad = offset
proc expected_pad_current {offset} {
    set vt [expr {8.617333e-5 * (27 + 273.15)}]
    set sum 0.0
    foreach diode [pair_diodes $::pair_fixed] {
        lassign $diode model area perim
        set table [::ladis::tables::diode $model tt 27]
        set saturation [expr {[dict get $table js] * $area + [dict get $table jsw] * $perim}]
        # pd2nw has its anode on the pad, pw2nd its cathode
        set bias [expr {$model eq "diode_pd2nw_05v5" ? -$offset : $offset}]
        set current [expr {$saturation * (exp($bias / ([dict get $table n] * $vt)) - 1)}]
        set sum [expr {$model eq "diode_pd2nw_05v5" ? $sum + $current : $sum - $current}]
    }
    return $sum
}

proc within {measured expected fraction} {
    return [expr {abs($measured - $expected) <= $fraction * abs($expected)}]
}

test probe-1.1 {with the kit's rs_int the fed anode solves far from 2.5 V} -body {
    set anode [figure anode_kit v(anode)]
    expr {abs($anode - 2.5) > 0.1 ? "off" : "solved to $anode V"}
} -result off

test probe-1.2 {with rs_int in Ohm*um^2 the fed anode solves to 2.500 V} -body {
    set anode [figure anode_fixed v(anode)]
    expr {abs($anode - 2.5) <= 1e-3 ? "solved" : "solved to $anode V"}
} -result solved

test probe-2.1 {the fixture holds one diode of each kind, 2000 um^2 and 180 um} -body {
    lsort [pair_diodes $pair_fixed]
} -result {{diode_pd2nw_05v5 2000 180} {diode_pw2nd_05v5 2000 180}}

test probe-2.2 {guard 20 mV above the pad: the pad current matches the tables within 10 %} -body {
    set measured [figure pair above]
    set expected [expected_pad_current $step]
    if {[within $measured $expected 0.10]} {
        set result match
    } else {
        set result "measured $measured A, expected $expected A"
    }
} -result match

test probe-2.3 {guard 20 mV below the pad: the pad current matches the tables within 10 %} -body {
    set measured [figure pair below]
    set expected [expected_pad_current -$step]
    if {[within $measured $expected 0.10]} {
        set result match
    } else {
        set result "measured $measured A, expected $expected A"
    }
} -result match

test probe-2.4 {neither pad current reads zero, and they have opposite signs} -body {
    set above [figure pair above]
    set below [figure pair below]
    list [expr {abs($above) > 1e-13}] [expr {abs($below) > 1e-13}] [expr {$above * $below < 0}]
} -result {1 1 1}

test probe-2.5 {with the kit's rs_int the pair fails the known answer} -body {
    list [within [figure pair_kit above] [expected_pad_current $step] 0.10] \
        [within [figure pair_kit below] [expected_pad_current -$step] 0.10]
} -result {0 0}

cleanupTests
