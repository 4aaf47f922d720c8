# Tests of the clamp sizing equations

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {spec tables emit size_clamp size_buffer} {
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
} -result {{bus outer_vdd outer_vss pad_vdd pad_vss rseries sec_vdd sec_vss wells} 1 1}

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

test monotonic-current {a larger clamp current never gives fewer or smaller units, a smaller diode, resistor width or contact count} -body {
    set previous {}
    set bad {}
    foreach current {0.05 0.1 0.2 0.3 0.5 0.7 1.0} {
        set result [::ladis::size_clamp::size [with_clamp $sensor $current]]
        set figures {}
        foreach name {pad_vdd pad_vss outer_vdd outer_vss sec_vdd sec_vss} {
            dict set figures $name [dict get $result sizes $name area]
            dict set figures ${name}_units [units $result $name]
            dict set figures ${name}_unit_area [expr {[dict get $result sizes $name w]*[dict get $result sizes $name l]}]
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

test outer-equal {both outer arrays take one unit and one count} -body {
    set result [::ladis::size_clamp::size $sensor]
    set vdd [dict get $result sizes outer_vdd]
    set vss [dict get $result sizes outer_vss]
    list [dict get $vdd model] [dict get $vss model] \
        [expr {[dict get $vdd area] == [dict get $vss area] && [dict get $vdd perim] == [dict get $vss perim]}]
} -result {sky130_fd_pr__diode_pw2nd_05v5 sky130_fd_pr__diode_pw2nd_05v5 1}

# Each gate row's own count comes from a stand-in, so the larger of the
# two is seen to win whichever row asks for it.
proc stand_in_counts {positive negative} {
    set ::counts [dict create positive $positive negative $negative]
    proc ::ladis::size_clamp::outer_count {polarity current rail pad_units w bus_width need} {
        return [dict create met 1 units [dict get $::counts $polarity] room 1.0]
    }
    proc ::ladis::size_clamp::gate_row {polarity current rail outer_units pad_units w bus_width need} {
        return [::ladis::size_clamp::stack $polarity $current $rail $outer_units $pad_units $w $bus_width]
    }
}

test larger-both-orders {the larger of the two rows' counts is taken in whole rows, in both orders} -setup {
    rename ::ladis::size_clamp::outer_count ::ladis::size_clamp::outer_count_saved
    rename ::ladis::size_clamp::gate_row ::ladis::size_clamp::gate_row_saved
} -body {
    stand_in_counts 97 135
    set first [dict get [::ladis::size_clamp::candidate 0.5 3.3 1.0 20e-6 20.0] outer_units]
    stand_in_counts 135 97
    set second [dict get [::ladis::size_clamp::candidate 0.5 3.3 1.0 20e-6 20.0] outer_units]
    list $first $second
} -cleanup {
    rename ::ladis::size_clamp::outer_count {}
    rename ::ladis::size_clamp::gate_row {}
    rename ::ladis::size_clamp::outer_count_saved ::ladis::size_clamp::outer_count
    rename ::ladis::size_clamp::gate_row_saved ::ladis::size_clamp::gate_row
} -result {136 136}

test row-one-short {an outer count one unit short of the negative gate row's own count is refused by that row} -body {
    set result [::ladis::size_clamp::size $sensor]
    set sizes [dict get $result sizes]
    set count [dict get $result row_units negative]
    set w [dict get $sizes outer_vss w]
    set pad [units $result pad_vss]
    set bus [dict get $sizes bus width]
    set need [::ladis::size_clamp::secondary_drop negative [dict get $result secondary_current]]
    set at [catch {::ladis::size_clamp::gate_row negative 0.5 3.3 $count $pad $w $bus $need}]
    set short [catch {::ladis::size_clamp::gate_row negative 0.5 3.3 [expr {$count - 1}] $pad $w $bus $need} message]
    list $at $short [string match {equation clamp_gate_min:*} $message]
} -result {0 1 1}

test refuse-standby {a spec whose standby guard current cannot be held is refused, the tree unchanged} -body {
    set folder [scratch_tree]
    set good [file join $folder specs good.tcl]
    set hot [file join $folder specs hot.tcl]
    write_spec $good $sensor
    write_spec $hot [dict replace $sensor temperature 50]
    size_in $folder $good
    set before [tree_digest $folder]
    set code [catch {size_in $folder $hot} message]
    set after [tree_digest $folder]
    file delete -force $folder
    list $code [string match {*equation standby_guard_current:*} $message] [expr {$before eq $after}]
} -result {1 1 1}

# Reverse currents from a stand-in table, so that the worst process is
# seen whichever process holds it
test standby-worst-both-orders {the standby guard current takes the largest magnitude over the processes} -setup {
    set sizes [dict get [::ladis::size_clamp::size $sensor] sizes]
    rename ::ladis::tables::reverse_current ::ladis::tables::reverse_current_saved
    proc ::ladis::tables::reverse_current {model process temp area perim} {
        if {$model eq "diode_ps2dn"} {return [dict get $::leaks $process]}
        return 0.0
    }
} -body {
    set ::leaks {tt 3e-12 ss 1e-12 ff 2e-12}
    set first [dict get [::ladis::size_clamp::guard_current $sizes 27] worst process]
    set ::leaks {tt 1e-12 ss 2e-12 ff 3e-12}
    set last [dict get [::ladis::size_clamp::guard_current $sizes 27] worst process]
    list $first $last
} -cleanup {
    rename ::ladis::tables::reverse_current {}
    rename ::ladis::tables::reverse_current_saved ::ladis::tables::reverse_current
} -result {tt ff}

# Candidates from a stand-in whose drawn areas come in a given order over
# the unit widths, so the least area is seen to win wherever it stands
test least-area-both-orders {the clamp of least drawn area is taken whichever candidate holds it} -setup {
    rename ::ladis::size_clamp::candidate ::ladis::size_clamp::candidate_saved
    proc ::ladis::size_clamp::candidate {current rail w target bus_width} {
        set found [::ladis::size_clamp::candidate_saved $current $rail 1.0 20e-6 $bus_width]
        set index [lsearch [::ladis::size_clamp::rule unit_widths] $w]
        return [dict replace $found w $w area [lindex $::areas $index]]
    }
} -body {
    set ::areas {900 100 500 700 800}
    set first [dict get [::ladis::size_clamp::size $sensor] sizes outer_vdd w]
    set ::areas {100 900 500 700 800}
    set second [dict get [::ladis::size_clamp::size $sensor] sizes outer_vdd w]
    list $first $second
} -cleanup {
    rename ::ladis::size_clamp::candidate {}
    rename ::ladis::size_clamp::candidate_saved ::ladis::size_clamp::candidate
} -result {1.5 1.0}

test rank-accepted {a clamp whose capacitance the buffer refuses gives way to the next in area} -setup {
    set folder [scratch_tree]
    set spec [file join $folder specs good.tcl]
    write_spec $spec $sensor
    set script [file join $folder refuse_first.tcl]
    set channel [open $script w]
    puts $channel [string map [list @ROOT@ $folder @SPEC@ $spec] {
        set argv0 refuse_first
        source @ROOT@/ladis/ladis.tcl
        set ::ladis::build @ROOT@/build
        set ::ladis::tables::dir @ROOT@/char
        set first [dict get [::ladis::size_clamp::size [::ladis::spec::read @SPEC@] 0] sizes outer_vdd]
        rename ::ladis::size_buffer::size ::ladis::size_buffer::size_kit
        proc ::ladis::size_buffer::size {spec clamp} {
            if {[dict get $clamp outer_vdd] eq $::first} {
                ::ladis::size_buffer::refuse guard_settling "stand-in refusal of the least-area clamp"
            }
            return [::ladis::size_buffer::size_kit $spec $clamp]
        }
        ::ladis::size @SPEC@ guarded_input
    }]
    close $channel
} -body {
    exec tclsh $script 2>@1
    set channel [open [file join $folder build views blocks guarded_input sizes.md]]
    set text [read $channel]
    close $channel
    regexp {rank (\d+) in area} $text -> rank
    set rank
} -cleanup {
    file delete -force $folder
} -result 1

# Drawn well files written here, each well at a given ratio to its sized area
proc wells_file {sizes ratios {extra {}}} {
    set path [file join $::root build tests wells.[pid]]
    file mkdir [file dirname $path]
    set channel [open $path w]
    dict for {name figures} [dict get $sizes wells] {
        set ratio [expr {[dict exists $ratios $name] ? [dict get $ratios $name] : 1.0}]
        puts $channel [format "well %s layer area %.2f perim %.2f" $name [expr {$ratio*[dict get $figures area]}] [dict get $figures perim]]
    }
    puts -nonewline $channel $extra
    close $channel
    return $path
}

test wells-within {drawn wells 19 % either way of the sizes pass} -body {
    set sizes [dict get [::ladis::size_clamp::size $sensor] sizes]
    set path [wells_file $sizes {guard_pwell 1.19 guard_nwell 0.81}]
    set report [::ladis::size_clamp::check_wells $sizes $path]
    file delete $path
    llength [split $report \n]
} -result 3

test wells-past {a drawn well 21 % over or under the sizes fails, naming it} -body {
    set sizes [dict get [::ladis::size_clamp::size $sensor] sizes]
    set over [catch {::ladis::size_clamp::check_wells $sizes [wells_file $sizes {guard_pwell 1.21}]} first]
    set under [catch {::ladis::size_clamp::check_wells $sizes [wells_file $sizes {guard_nwell 0.79}]} second]
    list $over [string match {wells: drawn guard_pwell *} $first] $under [string match {wells: drawn guard_nwell *} $second]
} -result {1 1 1 1}

test wells-broken {a missing file, a garbled line or a missing well fails} -body {
    set sizes [dict get [::ladis::size_clamp::size $sensor] sizes]
    set missing [catch {::ladis::size_clamp::check_wells $sizes [file join $root build tests no.wells]} first]
    set garbled [catch {::ladis::size_clamp::check_wells $sizes [wells_file $sizes {} "well guard_pwell pwell area many perim 1\n"]} second]
    set path [wells_file $sizes {}]
    set channel [open $path]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    set short [catch {::ladis::size_clamp::check_wells $sizes $path} third]
    list $missing [string match {*not found*} $first] $garbled [string match {*unreadable line*} $second] \
        $short [string match {*no figure for guard_pwell} $third]
} -result {1 1 1 1 1 1}

test contact-count {contacts of one 5 by 40 um unit by the layout rule} -body {
    ::ladis::size_clamp::unit_contacts 5.0 40.0
} -result {1638 266}

cleanupTests
