# Tests of the tracking buffer, bias and standby gate sizing

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {spec tables emit size_clamp size_buffer} {
    source [file join $root ladis $part.tcl]
}
source [file join $root tests tree.tcl]

set sensor [::ladis::spec::read [file join $root specs sensor_input.tcl]]
set clamp [dict get [::ladis::size_clamp::size $sensor] sizes]

proc buffer {spec} {
    global clamp
    return [::ladis::size_buffer::size $spec $clamp]
}

proc widths {result} {
    set figures {}
    foreach key {tracking_buffer/MN1 tracking_buffer/MP1 tracking_buffer/MNT tracking_buffer/MPT
            tracking_buffer/MN3a tracking_buffer/MP3a tracking_buffer/MN6 tracking_buffer/MP6} {
        dict set figures $key [dict get $result sizes $key w]
    }
    return $figures
}

proc smaller {first second} {
    set bad {}
    dict for {key value} $second {
        if {$value < [dict get $first $key]} {lappend bad $key $value [dict get $first $key]}
    }
    return $bad
}

test buffer-devices {the sensor spec sizes every device of the three cells} -body {
    set result [buffer $sensor]
    set counts {}
    foreach cell {tracking_buffer bias standby_gate} {
        lappend counts $cell [llength [dict keys [dict get $result sizes] $cell/*]]
    }
    set counts
} -result {tracking_buffer 51 bias 20 standby_gate 2}

test buffer-rows {sizes.md rows of the buffer equations} -body {
    dict keys [dict get [buffer $sensor] report]
} -result {guard_capacitance offset_bound guard_settling unit_current load_widths input_pairs dc_gain input_leakage bias_resistor active_current standby_current standby_gate}

test buffer-bound {the sized offset keeps the wake step under 0.7 mV} -body {
    set predicted [dict get [buffer $sensor] predicted buffer]
    expr {[dict get $predicted wake_step] <= 0.7}
} -result 1

test refuse-wake-1ns {a wake time of 1 ns is refused by the guard settling equation} -body {
    buffer [dict replace $sensor wake_time 1e-9]
} -returnCodes error -match glob -result {equation guard_settling:*}

test refuse-active-1nA {an active current of 1 nA is refused by the active current equation} -body {
    buffer [dict replace $sensor supply_current {1e-9 20e-9}]
} -returnCodes error -match glob -result {equation active_current:*}

test refuse-tree {both refusals leave the tree byte-identical} -body {
    set folder [scratch_tree]
    set good [file join $folder specs good.tcl]
    write_spec $good $sensor
    size_in $folder $good
    set before [tree_digest $folder]
    set results {}
    foreach {name change} {wake {wake_time 1e-9} active {supply_current {1e-9 20e-9}}} {
        set bad [file join $folder specs $name.tcl]
        write_spec $bad [dict replace $sensor {*}$change]
        set before_bad [tree_digest $folder]
        set code [catch {size_in $folder $bad} message]
        lappend results $code [expr {$before_bad eq [tree_digest $folder]}]
        file delete $bad
    }
    file delete -force $folder
    set results
} -result {1 1 1 1}

# Tightening in steps until the spec is refused: every sized step is no
# smaller than the one before it, and once refused every tighter step is
# refused too.
proc tightened {specs} {
    set previous {}
    set refused {}
    set sized 0
    set bad {}
    foreach spec $specs {
        if {[catch {buffer $spec} result]} {
            lappend refused [lindex [split $result :] 0]
            continue
        }
        if {$refused ne ""} {lappend bad "sized after a refusal"}
        set figures [widths $result]
        if {$previous ne ""} {lappend bad {*}[smaller $previous $figures]}
        set previous $figures
        incr sized
    }
    return [list $sized $bad [lsort -unique $refused]]
}

test monotonic-leakage {a tighter leakage limit never gives a smaller input pair or output device} -body {
    set specs {}
    foreach cold {10e-12 8e-12 6e-12 5e-12 4e-12} hot {100e-12 80e-12 60e-12 50e-12 40e-12} {
        lappend specs [dict replace $sensor leakage_limit $cold hot_leakage_limit [list $hot 85]]
    }
    lassign [tightened $specs] sized bad refused
    list [expr {$sized >= 2}] $bad
} -result {1 {}}

test monotonic-wake {a shorter wake time never gives a smaller input pair or output device} -body {
    set specs {}
    foreach wake {50e-6 49e-6 48e-6 47e-6 45e-6 40e-6} {
        lappend specs [dict replace $sensor wake_time $wake]
    }
    lassign [tightened $specs] sized bad refused
    list [expr {$sized >= 2}] $bad $refused
} -result {1 {} {{equation guard_settling}}}

test settling-hand {the settling time constant meets tau ln(C_c V / (tau I)) = t} -body {
    set tau [::ladis::size_buffer::settling_tau 9e-12 1.5e-3 10e-12 35e-6]
    set time [expr {$tau*log(9e-12*1.5e-3/($tau*10e-12))}]
    expr {abs($time - 35e-6) < 0.01*35e-6}
} -result 1

test pelgrom-hand {the Pelgrom coefficient is the largest sigma(Vt) sqrt(WL) of the table} -body {
    set products {}
    foreach area {4.0 16.0 100.0 400.0} {
        lappend products [expr {[::ladis::tables::sigma_vt pfet_g5v0d10v5 tt 27 $area]*sqrt($area)}]
    }
    set hand [tcl::mathfunc::max {*}$products]
    set coefficient [::ladis::size_buffer::pelgrom sky130_fd_pr__pfet_g5v0d10v5 tt 27]
    list [expr {abs($coefficient/$hand - 1.0) < 1e-6}] [expr {$coefficient > 0.010 && $coefficient < 0.020}]
} -result {1 1}

test worst-offset-orders {the worst offset is the largest whichever end holds it} -setup {
    rename ::ladis::size_buffer::offset ::ladis::size_buffer::offset_saved
    rename ::ladis::size_buffer::gain ::ladis::size_buffer::gain_saved
    proc ::ladis::size_buffer::offset {design process where} {
        return [dict create sigma [dict get $::sigmas $process,$where] gm 1e-6 top 1e-7]
    }
    proc ::ladis::size_buffer::gain {design process gm top} {return 1e5}
    rename ::ladis::size_buffer::vgs ::ladis::size_buffer::vgs_saved
    proc ::ladis::size_buffer::vgs {args} {return 1.0}
} -body {
    set design {top_w 10 outer_leakage 0}
    set ::sigmas {tt,low 0.9 tt,middle 0.1 tt,high 0.2 ss,low 0.1 ss,middle 0.1 ss,high 0.1 ff,low 0.1 ff,middle 0.1 ff,high 0.3}
    set first [dict get [::ladis::size_buffer::worst_offset $design $sensor] sigma]
    set ::sigmas {tt,low 0.1 tt,middle 0.1 tt,high 0.2 ss,low 0.1 ss,middle 0.1 ss,high 0.1 ff,low 0.1 ff,middle 0.1 ff,high 0.9}
    set last [dict get [::ladis::size_buffer::worst_offset $design $sensor] sigma]
    list $first $last
} -cleanup {
    foreach name {offset gain vgs} {
        rename ::ladis::size_buffer::$name {}
        rename ::ladis::size_buffer::${name}_saved ::ladis::size_buffer::$name
    }
} -result {0.9 0.9}

cleanupTests
