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
} -result {tracking_buffer 51 bias 35 standby_gate 2}

test buffer-rows {sizes.md rows of the buffer equations} -body {
    dict keys [dict get [buffer $sensor] report]
} -result {guard_capacitance offset_bound guard_settling unit_current load_widths input_pairs dc_gain input_leakage bias_resistor active_current standby_current standby_gate load_headroom wake_bias wake_slew wake_guard wake_time electrode_charge}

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

# wake-up terms, headroom and the start-up pull-up

proc sized_cells {result} {
    set cells {}
    dict for {key entry} [dict get $result sizes] {
        lassign [split $key /] cell name
        if {$cell in {tracking_buffer bias standby_gate}} {
            dict set cells $cell $name $entry
        }
    }
    return $cells
}

test wake-guard-hand {t_guard is tau ln(V_step / e) against C_eff, worked by hand at one point} -body {
    set cells [sized_cells [buffer $sensor]]
    set design {unit 140e-9 tail 560e-9 sink 350e-9 sink_w 14.0 top_w 65.0 gm_min 5e-6 step 1.2e-3}
    set w [::ladis::size_buffer::wake $design $cells $sensor {c_guard 30e-12 c_couple 9e-12}]
    # inverting inputs 190 x 20 um a side, a quarter of 2.98 fF/um2
    set c_input [expr {0.25*2.98e-15*2*190*20}]
    set c_eff [expr {(30e-12 - 9e-12 + $c_input)*(9e-12 + 10e-12)/10e-12 + 9e-12}]
    set k [expr {9.0/19.0}]
    set error [expr {3e-12*100e6*(1 - $k)/$k}]
    set hand [expr {$c_eff/5e-6*log(1.2e-3/$error)}]
    list [expr {abs([dict get $w t_guard]/$hand - 1) < 1e-3}] [expr {abs($c_eff*1e12 - 59.66) < 0.05}] \
        [expr {abs($hand*1e6 - 15.28) < 0.05}]
} -result {1 1 1}

test wake-guard-settled {an offset step under the residual error costs no guard settling} -body {
    set cells [sized_cells [buffer $sensor]]
    set design {unit 140e-9 tail 560e-9 sink 350e-9 sink_w 14.0 top_w 65.0 gm_min 5e-6 step 0.3e-3}
    dict get [::ladis::size_buffer::wake $design $cells $sensor {c_guard 30e-12 c_couple 9e-12}] t_guard
} -result 0.0

test wake-charge-hand {the standby gate's channel charge is Cox W L (VDD - V_in,min - Vt) / 2} -body {
    set cells [sized_cells [buffer $sensor]]
    set design {unit 140e-9 tail 560e-9 sink 350e-9 sink_w 14.0 top_w 65.0 gm_min 5e-6 step 1.2e-3}
    set w [::ladis::size_buffer::wake $design $cells $sensor {c_guard 30e-12 c_couple 9e-12}]
    set vt 0.0
    foreach process {tt ss ff} {
        set vt [expr {max($vt, [::ladis::tables::vt nfet_g5v0d10v5 $process 27 1 0.5])}]
    }
    set hand [expr {2.98e-15*1*0.5*(3.3 - 0.5 - $vt)/2}]
    list [expr {abs([dict get $w channel_charge]/$hand - 1) < 1e-6}] [expr {$hand > 1.0e-15 && $hand < 2.0e-15}]
} -result {1 1}

test wake-slowest-orders {the slowest node is the longest whichever order the nodes come in} -body {
    list [::ladis::size_buffer::slowest {x 3e-6 nsk 9e-6 vcn 1e-6}] [::ladis::size_buffer::slowest {nsk 9e-6 x 3e-6 vcn 1e-6}] \
        [::ladis::size_buffer::slowest {vcn 1e-6 x 3e-6 nsk 2e-6}]
} -result {{nsk 9e-6} {nsk 9e-6} {x 3e-6}}

test wake-slowest-empty {no slewing node is an error} -body {
    ::ladis::size_buffer::slowest {}
} -returnCodes error -result {wake-up: no slewing node}

test wake-missing-node {a slewed node with no gate in the cells stops the wake-up terms} -body {
    set cells [sized_cells [buffer $sensor]]
    dict for {name entry} [dict get $cells tracking_buffer] {
        if {[dict get $entry g] eq "x"} {dict set cells tracking_buffer $name g nowhere}
    }
    set design {unit 140e-9 tail 560e-9 sink 350e-9 sink_w 14.0 top_w 65.0 gm_min 5e-6 step 1.2e-3}
    ::ladis::size_buffer::wake $design $cells $sensor {c_guard 30e-12 c_couple 9e-12}
} -returnCodes error -result {wake-up: no gate on node x in the sized cells}

test wake-slew-hand {x slews from vdd to its level on the cascode's least current, C = Cox W L of its gates} -body {
    set result [buffer $sensor]
    set cells [sized_cells $result]
    set design {unit 140e-9 tail 560e-9 sink 350e-9 sink_w 14.0 top_w 65.0 gm_min 5e-6 step 1.2e-3}
    set w [::ladis::size_buffer::wake $design $cells $sensor {c_guard 30e-12 c_couple 9e-12}]
    set area 0.0
    dict for {name entry} [dict get $cells tracking_buffer] {
        if {[dict get $entry g] eq "x"} {set area [expr {$area + [dict get $entry w]*[dict get $entry l]}]}
    }
    set level 0.0
    foreach process {tt ss ff} {
        set level [expr {max($level, [::ladis::size_buffer::vgs sky130_fd_pr__pfet_g5v0d10v5 $process 27 70e-9 65.0 117.0])}]
    }
    set hand [expr {$level*2.98e-15*$area/70e-9}]
    list [expr {abs([dict get $w slews x]/$hand - 1) < 1e-6}] [expr {abs($area - 2*6*65*19.5) < 1e-6}]
} -result {1 1}

test headroom-edge {a load and cascode just past the headroom fail it, and just within pass} -body {
    set design {tail 560e-9 sink 350e-9 sink_w 14.0 top_w 65.0}
    set room [::ladis::size_buffer::headroom $design $sensor]
    set need [expr {[dict get $room top load] + [dict get $room top cascode]}]
    set saved $::ladis::size_buffer::rules
    set results {}
    foreach delta {0.001 -0.001} {
        dict set ::ladis::size_buffer::rules headroom_margin [expr {3.3 - 2.8 - $need + $delta}]
        lappend results [dict get [::ladis::size_buffer::headroom $design $sensor] top met]
    }
    set ::ladis::size_buffer::rules $saved
    set results
} -result {0 1}

test saturation-review {2 / (gm/ID) of a six-high pfet stack lies near the design review's simulated V_SD for 95 % current} -body {
    # item 20 of the plan's design review: 0.61 V at 5 um and 0.21 V at 55 um, 540 nA
    set ratios {}
    foreach width {5.0 55.0} simulated {0.61 0.21} {
        set value [::ladis::size_buffer::saturation_voltage sky130_fd_pr__pfet_g5v0d10v5 tt 27 540e-9 $width 117.0]
        lappend ratios [expr {$value/$simulated > 0.8 && $value/$simulated < 1.6}]
    }
    set ratios
} -result {1 1}

test drive-current-hand {the drive current at a table Vgs is that table point's density scaled by W / L} -body {
    set density 1e-7
    set drive [::ladis::tables::vgs pfet_g5v0d10v5 tt 27 4.0 $density]
    set current [::ladis::size_buffer::drive_current sky130_fd_pr__pfet_g5v0d10v5 tt 27 $drive 0.42 320.0]
    expr {abs($current/($density*0.42*4.0/320.0) - 1) < 1e-3}
} -result 1

test startup-current-count {a longer start-up pull-up draws less, and the active current carries it} -body {
    set saved $::ladis::size_buffer::rules
    set currents {}
    foreach count {8 16} {
        dict set ::ladis::size_buffer::rules startup_pull count $count
        lappend currents [::ladis::size_buffer::startup_current 140e-9 3.3]
    }
    set active [::ladis::size_buffer::active_current 140e-9 3.3]
    set ::ladis::size_buffer::rules $saved
    lassign $currents eight sixteen
    list [expr {$sixteen < $eight}] [expr {$sixteen > 1e-9 && $sixteen < 140e-9}] \
        [expr {abs($active - (2 + 4 + 5 + 3)*140e-9 - $sixteen) < 1e-15}]
} -result {1 1 1}

cleanupTests
