# Predicted figures of the tracking buffer against a second simulation

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root ladis sizes.tcl]
source [file join $root ladis extract.tcl]

set views [file join $root blocks guarded_input]
set predicted [dict get [::ladis::sizes::read [file join $views predicted.tcl]] buffer]
set folder [file join $root build tests predict.[pid]]
file delete -force $folder
file mkdir $folder

# The schematic netlists of the cells, with the diodes' rs_int in Ohm*um^2
# as in the signed netlist.
::ladis::extract::fix [file join $views input_clamp.spice] [file join $folder input_clamp.spice]
set channel [open [file join $folder .spiceinit] w]
puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $channel

proc deck {name section seed body} {
    global folder views
    set pdk [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set lines [list "* $name" ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $section" ".temp 27"]
    foreach cell {tracking_buffer bias standby_gate} {
        lappend lines ".include [file join $views $cell.spice]"
    }
    lappend lines ".include [file join $folder input_clamp.spice]" \
        "Xclamp pad gate guard vdd 0 input_clamp" \
        "Xbias en en_b nb pb vdd 0 bias" \
        "Xbuffer gate guard guard en en_b nb pb vdd 0 tracking_buffer" \
        "Xstandby gate guard guard en en_b standby_gate" \
        "Vdd vdd 0 3.3" "Ven en 0 3.3" "Vpad pad 0 1.65" \
        ".option method=gear gmin=1e-15 abstol=1e-15 seed=$seed" \
        ".control" {*}$body ".endc" ".end"
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    set log [exec ngspice -b $path 2>@1]
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] - key value]} {
            dict set values $key $value
        }
    }
    return $values
}

test predict-supply {the predicted active current meets an operating point of the cells within 30 %} -body {
    set worst 0.0
    foreach level {0.5 1.65 2.8} {
        set values [deck supply_$level tt 1 [list "alter vpad dc=$level" op "let idd = -i(vdd)*1e6" "print idd"]]
        set worst [expr {max($worst, [dict get $values idd])}]
    }
    set ratio [expr {$worst/[dict get $predicted idd_active]}]
    list [expr {$ratio > 0.7 && $ratio < 1.3}] [format %.2f $ratio]
} -match glob -result {1 *}

test predict-offset {the predicted 3 sigma offset meets eight mismatch samples at 2.8 V within a factor of 1.6} -body {
    set offsets {}
    for {set seed 1} {$seed <= 8} {incr seed} {
        set values [deck offset_$seed tt_mm $seed [list "alter vpad dc=2.8" op \
            "let offset = (v(guard) - v(gate))*1e3" "print offset"]]
        lappend offsets [dict get $values offset]
    }
    set mean [expr {[tcl::mathop::+ {*}$offsets]/[llength $offsets]}]
    set sum 0.0
    foreach value $offsets {set sum [expr {$sum + ($value - $mean)**2}]}
    set sigma3 [expr {3.0*sqrt($sum/([llength $offsets] - 1))}]
    set ratio [expr {$sigma3/[dict get $predicted offset_3sigma]}]
    list [expr {$ratio > 1.0/1.6 && $ratio < 1.6}] [format %.2f $ratio]
} -match glob -result {1 *}

test predict-step {the predicted wake step is the offset through C_c over C_c plus 10 pF} -body {
    set sizes [split [read [set channel [open [file join $views sizes.md]]]] \n]
    close $channel
    set line [lsearch -inline $sizes {| guard_capacitance*}]
    regexp {C_c = ([0-9.]+) pF} $line - couple
    set hand [expr {$couple/($couple + 10.0)*([dict get $predicted offset_3sigma] + [dict get $predicted offset_systematic])}]
    expr {abs($hand/[dict get $predicted wake_step] - 1.0) < 0.01}
} -result 1

file delete -force $folder
cleanupTests
