#!/usr/bin/env tclsh
# ladis command line: size, schematic, signed

namespace eval ::ladis {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable build [file join $root build]
}
foreach part {spec tables sizes emit size_clamp size_buffer size_channel schematic bench extract} {
    source [file join $::ladis::root ladis $part.tcl]
}

# committed views of a block, as just built
proc ::ladis::views {block} {
    return [file join $::ladis::build views blocks $block]
}

proc ::ladis::size {spec_file block} {
    set spec [::ladis::spec::read $spec_file]

    # clamp candidates by drawn area until the buffer carries the guard's capacitance
    set rank 0
    while 1 {
        set clamp [::ladis::size_clamp::size $spec $rank]
        set code [catch {::ladis::size_buffer::size $spec [dict get $clamp sizes]} buffer options]
        if {$code == 0} break
        set equation [lindex [dict get $options -errorcode] 2]
        if {$equation ni {guard_settling active_current} || [incr rank] >= [dict get $clamp candidates]} {
            return -options $options $buffer
        }
    }
    set channel [::ladis::size_channel::size $spec $buffer]
    set sizes [dict merge [dict get $clamp sizes] [dict get $buffer sizes] [dict get $channel sizes]]
    set standby [::ladis::size_clamp::standby_guard $sizes $spec]
    set report [concat [dict get $clamp report] [dict get $buffer report] \
        [list standby_guard_current [dict get $standby row]] [dict get $channel report]]
    set predicted [dict merge [::ladis::size_clamp::predict $clamp $spec] [dict get $buffer predicted] \
        [dict create standby [dict get $standby predicted]] [dict get $channel predicted]]
    set generator "ladis/size_clamp.tcl, ladis/size_buffer.tcl and ladis/size_channel.tcl"
    set files [dict create \
        sizes.tcl [::ladis::emit::dict_file $generator $spec_file $sizes] \
        sizes.md [::ladis::emit::sizes_md $generator $spec_file "Sizes of $block" $report] \
        predicted.tcl [::ladis::emit::dict_file $generator $spec_file $predicted]]
    ::ladis::emit::commit [views $block] $files
}

# ports of each cell, in the order of its symbol and its layout
namespace eval ::ladis {
    variable ports {
        input_clamp     {pad gate guard vdd vss}
        tracking_buffer {inp out fb en en_b nb pb vdd vss}
        bias            {en en_b nb pb vdd vss}
        standby_gate    {gate guard well en en_b}
        channel_buffer  {inp out fb en en_b nb pb vdd vss}
    }
}

proc ::ladis::netlist {spec_file block args} {
    variable ports
    set spec [::ladis::spec::read $spec_file]
    set folder [views $block]
    set sizes [::ladis::sizes::read [file join $folder sizes.tcl]]
    set files [dict create clamp_cell.sp [::ladis::bench::clamp_cell $spec $sizes $spec_file]]
    foreach cell $args {
        if {![dict exists $ports $cell]} {
            return -code error "unknown cell $cell; expected one of [join [dict keys $ports] {, }]"
        }
        if {$cell eq "input_clamp"} {
            dict set files $cell.sch [::ladis::schematic::input_clamp $sizes]
        } else {
            dict set files $cell.sch [::ladis::schematic::cell $sizes $cell [dict get $ports $cell]]
        }
        dict set files $cell.sym [::ladis::schematic::symbol [dict get $ports $cell]]
    }
    foreach bench {buffer_dc buffer_loop buffer_wake bias_start clamp_standby standby channel_dc channel_standby channel_settle channel_loop} {
        dict set files $bench.sp [::ladis::bench::$bench $spec $sizes $spec_file]
    }
    ::ladis::emit::commit $folder $files
    foreach cell $args {
        ::ladis::schematic::netlist [file join $folder $cell.sch] [file join $folder $cell.spice] \
            [file join blocks $block $cell.sch]
    }
}

proc ::ladis::signed {cell} {
    set input [file join $::ladis::build extracted $cell.spice]
    set output [file join $::ladis::build signed $cell.spice]
    file mkdir [file dirname $output]
    ::ladis::extract::fix $input $output
}

proc ::ladis::wells {block cell} {
    set sizes [::ladis::sizes::read [file join [views $block] sizes.tcl]]
    puts [::ladis::size_clamp::check_wells $sizes [file join $::ladis::build $block $cell.wells]]
}

proc ::ladis::main {arguments} {
    set usage "usage: ladis.tcl ?-build DIR? ?-tables DIR? size SPEC BLOCK | netlist SPEC BLOCK CELL... | signed CELL | wells BLOCK CELL"
    set tables {}
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        if {$value eq ""} {return -code error "option $option has no value; $usage"}
        switch -- $option {
            -build {set ::ladis::build [file normalize $value]}
            -tables {set tables [file normalize $value]}
            default {return -code error "unknown option $option; $usage"}
        }
    }
    set ::ladis::tables::dir [expr {$tables ne "" ? $tables : [file join $::ladis::build views char]}]
    set command [lindex $arguments 0]
    set rest [lrange $arguments 1 end]
    switch -- $command {
        size {
            if {[llength $rest] != 2} {return -code error $usage}
            size {*}$rest
        }
        netlist {
            if {[llength $rest] < 3} {return -code error $usage}
            netlist {*}$rest
        }
        signed {
            if {[llength $rest] != 1} {return -code error $usage}
            signed {*}$rest
        }
        wells {
            if {[llength $rest] != 2} {return -code error $usage}
            wells {*}$rest
        }
        default {
            return -code error $usage
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::ladis::main $::argv} message]} {
        puts stderr "ladis: $message"
        exit 1
    }
}
