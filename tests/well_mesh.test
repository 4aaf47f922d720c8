# Lateral well resistance of one clamp unit against a resistor mesh in ngspice

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root ladis size_clamp.tcl]
set scratch [file join $root build tests well_mesh]
file delete -force $scratch
file mkdir $scratch

# Finite-volume mesh of a well strip of width w between two tap rows and
# length l along them. Every cell takes an equal share of the junction
# current, the cells on the long edges reach the taps through half a cell,
# and the figure is the mean cell voltage over the current, which equals
# the power-equivalent resistance for an even injection.
proc mesh_deck {sheet w l across along} {
    set dx [expr {double($w)/$across}]
    set dy [expr {double($l)/$along}]
    set current 1e-3
    set share [expr {$current/($across*$along)}]
    set lines [list "* well mesh of one unit, $w x $l um at $sheet Ohm/sq"]
    set nodes {}
    for {set i 0} {$i < $across} {incr i} {
        for {set j 0} {$j < $along} {incr j} {
            set node n${i}_$j
            lappend nodes "v($node)"
            lappend lines "i$node 0 $node $share"
            if {$i + 1 < $across} {
                lappend lines "rx$node $node n[expr {$i + 1}]_$j [expr {$sheet*$dx/$dy}]"
            }
            if {$j + 1 < $along} {
                lappend lines "ry$node $node n${i}_[expr {$j + 1}] [expr {$sheet*$dy/$dx}]"
            }
            if {$i == 0 || $i == $across - 1} {
                lappend lines "rt$node $node 0 [expr {$sheet*0.5*$dx/$dy}]"
            }
        }
    }
    lappend lines ".control" "set num_threads=1" "op" \
        "let r_mesh = ([join $nodes { + }])/[expr {$across*$along}]/$current" \
        "print r_mesh" ".endc" ".end"
    return [join $lines \n]\n
}

# ngspice in its own folder; a failed run or a missing figure is an error
proc mesh_resistance {name deck} {
    global scratch
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    set folder [file join $scratch $name]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
    if {[catch {exec sh -c "cd '$folder' && ngspice -b deck.sp 2>&1"} log]} {
        error "run $name: ngspice failed: [lindex [split $log \n] end]"
    }
    if {[regexp -nocase -line {^.*error.*$} $log line]} {
        error "run $name: $line"
    }
    if {![regexp -line {^r_mesh = (\S+)\s*$} $log -> value] || ![string is double -strict $value]} {
        error "run $name: no value for r_mesh"
    }
    return $value
}

proc ratio {name sheet w l} {
    set mesh [mesh_resistance $name [mesh_deck $sheet $w $l 20 4]]
    set formula [::ladis::size_clamp::well_resistance $sheet $w $l 1]
    return [expr {$formula/$mesh}]
}

test mesh-pwell-narrow {R_well of a 1 x 40 um unit in the p-well matches the mesh within 10 %} -body {
    set value [ratio pwell_1 4400.0 1.0 40.0]
    expr {$value > 0.9 && $value < 1.1 ? "ok" : "ratio $value"}
} -result ok

test mesh-nwell-wide {R_well of a 5 x 40 um unit in the n-well matches the mesh within 10 %} -body {
    set value [ratio nwell_5 950.0 5.0 40.0]
    expr {$value > 0.9 && $value < 1.1 ? "ok" : "ratio $value"}
} -result ok

test mesh-units {N units in parallel divide the unit's term by N} -body {
    expr {[::ladis::size_clamp::well_resistance 4400.0 1.0 40.0 136]*136/[::ladis::size_clamp::well_resistance 4400.0 1.0 40.0 1]}
} -result 1.0

test mesh-garbled {a run that prints no figure is an error, not a value} -body {
    mesh_resistance garbled "* no figure\nr1 a 0 1\ni1 0 a 1m\n.control\nop\n.endc\n.end\n"
} -returnCodes error -match glob -result {run garbled: no value for r_mesh}

file delete -force $scratch
cleanupTests
