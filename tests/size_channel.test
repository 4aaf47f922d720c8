# Tests of the channel buffer sizing

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {spec tables emit size_clamp size_buffer size_channel} {
    source [file join $root ladis $part.tcl]
}
source [file join $root tests tree.tcl]

set sensor [::ladis::spec::read [file join $root specs sensor_input.tcl]]
set clamp [dict get [::ladis::size_clamp::size $sensor] sizes]
set tracking [::ladis::size_buffer::size $sensor $clamp]

proc channel {spec {buffer {}}} {
    global tracking
    if {$buffer eq ""} {set buffer $tracking}
    return [::ladis::size_channel::size $spec $buffer]
}

# the tracking buffer's result with another active current
proc tracking_at {current} {
    set copy $::tracking
    dict set copy predicted buffer idd_active [expr {$current*1e6}]
    return $copy
}

proc outputs {result} {
    return [list [dict get $result sizes channel_buffer/MPO w] [dict get $result sizes channel_buffer/MNO w]]
}

# Tightens one field step by step until the sizer refuses, and lists every
# step whose output devices came out narrower than the step before. The
# sensor spec leaves the channel buffer 2.5 nA of current, so these steps
# run with a 4 uA active current to leave room for tightening.
proc narrower {field values} {
    global sensor
    set base [dict replace $sensor supply_current {4e-6 20e-9}]
    set before [outputs [channel $base]]
    set bad {}
    set sized 0
    foreach value $values {
        if {[catch {channel [dict replace $base $field $value]} result]} break
        set now [outputs $result]
        foreach old $before new $now {
            if {$new < $old} {lappend bad $value $old $new}
        }
        set before $now
        incr sized
    }
    return [list $sized $bad]
}

test channel-devices {the sensor spec sizes every device of the cell} -body {
    llength [dict keys [dict get [channel $sensor] sizes] channel_buffer/*]
} -result 41

test channel-rows {sizes.md rows of the channel buffer equations} -body {
    dict keys [dict get [channel $sensor] report]
} -result {channel_slewing channel_settling channel_output_pole channel_error channel_compensation channel_current channel_buffer}

test channel-capacitors {both Miller capacitors are kit MIM devices from out into the cascodes' sources} -body {
    set sizes [dict get [channel $sensor] sizes]
    list [dict get $sizes channel_buffer/CCP model] [dict get $sizes channel_buffer/CCP c0] \
        [dict get $sizes channel_buffer/CCP c1] [dict get $sizes channel_buffer/CCN c1]
} -result {sky130_fd_pr__cap_mim_m3_1 out tb bb}

test channel-feedback {the inverting inputs are on fb and the inputs on inp} -body {
    set sizes [dict get [channel $sensor] sizes]
    lmap name {MN1 MN2 MP1 MP2} {dict get $sizes channel_buffer/$name g}
} -result {inp fb inp fb}

test channel-error {the sized offset and gain stay within the error limit} -body {
    set predicted [dict get [channel $sensor] predicted channel]
    expr {[dict get $predicted error_3sigma] + [dict get $predicted error_systematic] <= 10.0}
} -result 1

# hand calculations

test band-hand {the settling band is half an LSB of 12 bits of the 2.3 V span, 280.8 uV} -body {
    set row [dict get [channel $sensor] report channel_settling]
    string match {*band = 281 uV*} [dict get $row inputs]
} -result 1

test mux-rc-hand {t_rc = 5 kOhm x 4 pF x ln(2.3 V / 280.8 uV) = 0.180 us} -body {
    set hand [expr {5e3*4e-12*log(2.3/(0.5*2.3/4096.0))*1e6}]
    set row [dict get [channel $sensor] report channel_settling]
    list [format %.3f $hand] [string match "*t_rc = [format %.3f $hand] us*" [dict get $row value]]
} -result {0.180 1}

test settle-hand {the predicted settling is t_rc + t_slew + ln(V_lin / band) / (2 pi f_u) of the drawn capacitors} -body {
    set result [channel $sensor]
    set predicted [dict get $result predicted channel]
    regexp {^([0-9.]+) us} [dict get $result report channel_slewing value] - slew
    regexp {V_lin = ([0-9.]+) mV} [dict get $result report channel_settling inputs] - linear
    set band [expr {0.5*2.3/4096.0}]
    set rc [expr {5e3*4e-12*log(2.3/$band)}]
    set unity [expr {[dict get $predicted unity_gain]*1e3}]
    set hand [expr {($rc + $slew*1e-6 + log($linear*1e-3/$band)/(2.0*acos(-1)*$unity))*1e6}]
    expr {abs($hand - [dict get $predicted settle]) < 0.01*$hand}
} -result 1

test current-hand {the supply is I_tail + 2 I_top + five bias branches + I_q with the sensor's unit} -body {
    set result [channel $sensor]
    set unit 140e-9
    set quiescent [expr {[dict get $result predicted channel quiescent]*1e-9}]
    set hand [expr {1.5*$unit + 2.0*0.95*1.5*$unit + 5*0.125*$unit + $quiescent}]
    expr {abs($hand*1e6 - [dict get $result predicted channel idd_active]) < 1e-6}
} -result 1

# refusals

test refuse-slot-1ns {a slot time of 1 ns is refused by the settling equation} -body {
    channel [dict replace $sensor slot_time 1e-9]
} -returnCodes error -match glob -result {equation slot_settling:*}

test refuse-no-current {no current left by the tracking buffer is refused by the current equation} -body {
    channel $sensor [tracking_at 3.1e-6]
} -returnCodes error -match glob -result {equation channel_current:*}

test current-limit {1 nA more than the buffer needs is sized, 1 nA less is refused} -body {
    set need [expr {[dict get [channel $sensor] predicted channel idd_active]*1e-6}]
    set results {}
    foreach margin {-1e-9 1e-9} {
        lappend results [catch {channel $sensor [tracking_at [expr {3e-6 - $need + $margin}]]}]
    }
    set results
} -result {0 1}

test current-share {the tracking buffer's share of 0.7 is held back even when it draws less} -body {
    set row [dict get [channel $sensor [tracking_at 1.5e-6]] report channel_current value]
    string match {* of 9e-07 A} $row
} -result 1

test refuse-tree {a refused slot time leaves the tree byte-identical} -body {
    set folder [scratch_tree]
    set good [file join $folder specs good.tcl]
    write_spec $good $sensor
    size_in $folder $good
    set bad [file join $folder specs slot.tcl]
    write_spec $bad [dict replace $sensor slot_time 1e-9]
    set before [tree_digest $folder]
    set code [catch {size_in $folder $bad} message]
    set same [expr {$before eq [tree_digest $folder]}]
    file delete -force $folder
    list $code $same [string match {*equation slot_settling*} $message]
} -result {1 1 1}

# monotonic sizing

test monotonic-load {a heavier load never gives a smaller output device} -body {
    narrower load_capacitance {5e-12 6e-12 8e-12 10e-12 12e-12}
} -match glob -result {[1-9]* {}}

test monotonic-band {a finer settling band never gives a smaller output device} -body {
    narrower settling_accuracy {{0.5 13} {0.5 14} {0.5 15} {0.5 16}}
} -match glob -result {[1-9]* {}}

test monotonic-slot {a shorter slot never gives a smaller output device} -body {
    narrower slot_time {4.5e-6 4e-6 3.5e-6 3e-6 2.5e-6 2e-6}
} -match glob -result {[1-9]* {}}

cleanupTests
