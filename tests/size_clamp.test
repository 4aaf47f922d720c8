# Tests of the clamp sizing equations

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {spec tables emit size_clamp} {
    source [file join $root ladis $part.tcl]
}

set sensor [::ladis::spec::read [file join $root specs sensor_input.tcl]]

proc with_clamp {spec current {duration 100e-9}} {
    dict set spec clamp_current [list $current $duration]
    return $spec
}

proc units {result name} {
    set entry [dict get $result sizes $name]
    return [expr {[dict get $entry nx]*[dict get $entry ny]}]
}

source [file join $root tests tree.tcl]

test sensor-sizes {the sensor spec sizes every device} -body {
    set result [::ladis::size_clamp::size $sensor]
    set names [lsort [dict keys [dict get $result sizes]]]
    list $names [expr {[units $result outer_vdd] >= [units $result pad_vdd]}] \
        [expr {[dict get $result sizes rseries l] > 0}]
} -result {{bus outer_vdd outer_vss pad_vdd pad_vss rseries sec_vdd sec_vss} 1 1}

test sensor-gate-margin {predicted gate stays inside the limits less the margin at 3.3 V} -body {
    set result [::ladis::size_clamp::size $sensor]
    set predicted [::ladis::size_clamp::predict $result $sensor]
    set bad {}
    dict for {corner figures} $predicted {
        if {[dict get $figures gate_max] > 5.4} {lappend bad $corner max [dict get $figures gate_max]}
        if {[dict get $figures gate_min] < -1.9} {lappend bad $corner min [dict get $figures gate_min]}
    }
    set bad
} -result {}

test refuse-50A {a 50 A clamp current is refused by the gate-margin equation} -body {
    ::ladis::size_clamp::size [with_clamp $sensor 50]
} -returnCodes error -match glob -result {equation gate_margin:*}

test refuse-50A-tree {a refused spec leaves the tree byte-identical} -body {
    set folder [scratch_tree]
    set good [file join $folder specs good.tcl]
    set bad [file join $folder specs bad.tcl]
    write_spec $good $sensor
    write_spec $bad [with_clamp $sensor 50]
    size_in $folder $good
    set before [tree_digest $folder]
    set code [catch {size_in $folder $bad} message]
    set after [tree_digest $folder]
    file delete -force $folder
    list $code [string match *gate_margin* $message] [expr {$before eq $after}]
} -result {1 1 1}

test options {an unknown option of ladis.tcl or one without its value is refused} -body {
    set script [file join $root ladis ladis.tcl]
    list [catch {exec tclsh $script -built build size x y 2>@1} first] [string match {ladis: unknown option -built;*} $first] \
        [catch {exec tclsh $script -tables 2>@1} second] [string match {ladis: option -tables has no value;*} $second]
} -result {1 1 1 1}

test pulse-just-past {a pulse just past the rated length is refused, at the length it sizes} -body {
    set past [catch {::ladis::size_clamp::size [with_clamp $sensor 0.5 1.01e-6]} message]
    set at [catch {::ladis::size_clamp::size [with_clamp $sensor 0.5 1e-6]}]
    list $past [string match {equation pulse_length:*} $message] $at
} -result {1 1 0}

test monotonic-current {a larger clamp current never gives a smaller diode, resistor width or contact count} -body {
    set previous {}
    set bad {}
    foreach current {0.05 0.1 0.2 0.3 0.5 0.7 1.0} {
        set result [::ladis::size_clamp::size [with_clamp $sensor $current]]
        set figures {}
        foreach name {pad_vdd pad_vss outer_vdd outer_vss sec_vdd sec_vss} {
            dict set figures $name [dict get $result sizes $name area]
            dict set figures ${name}_contacts [expr {[units $result $name]*[dict get $result sizes bus unit_contacts]}]
        }
        dict set figures resistor_width [dict get $result sizes rseries w]
        dict set figures bus_width [dict get $result sizes bus width]
        if {$previous ne ""} {
            dict for {name value} $figures {
                if {$value < [dict get $previous $name]} {lappend bad $current $name}
            }
        }
        set previous $figures
    }
    set bad
} -result {}

test worst-both-orders {the worst forward drop is the largest whichever grid point holds it} -setup {
    rename ::ladis::tables::vf ::ladis::tables::vf_saved
    proc ::ladis::tables::vf {model process temp current area perim} {
        return [dict get $::drops $process,$temp]
    }
    set ::ladis::size_clamp::temperatures {27 85}
} -body {
    set ::drops {tt,27 0.9 tt,85 0.1 ss,27 0.2 ss,85 0.3 ff,27 0.4 ff,85 0.5}
    set first [::ladis::size_clamp::vf_worst diode_pd2nw_05v5 0.5 1 1]
    set ::drops {tt,27 0.1 tt,85 0.2 ss,27 0.3 ss,85 0.4 ff,27 0.5 ff,85 0.9}
    set last [::ladis::size_clamp::vf_worst diode_pd2nw_05v5 0.5 1 1]
    list $first $last
} -cleanup {
    rename ::ladis::tables::vf {}
    rename ::ladis::tables::vf_saved ::ladis::tables::vf
} -result {0.9 0.9}

test contact-count {contacts of one 5 by 40 um unit by the layout rule} -body {
    ::ladis::size_clamp::unit_contacts 5.0 40.0
} -result {1638 266}

cleanupTests
