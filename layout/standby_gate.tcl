# Magic layout of standby_gate, the transmission gate from gate to guard

set root [pwd]
source [file join $root layout common.tcl]
source [file join $root layout rows.tcl]
set entries [layout::cell_setup $root standby_gate]

foreach name {TN TP} {
    if {![dict exists $entries $name]} {
        rows::fail "standby_gate/$name missing from sizes.tcl"
    }
}

units internal
snap internal
drc off
cellname create standby_gate
load standby_gate
select top cell

# Devices, measured at the origin
#
# Only the top gate contact is drawn, so the drains and sources can leave
# downward, and the left side of the guard ring gets m1 for the bulk.
set devices [dict create]
dict for {name entry} $entries {
    set nf [dict get $entry nf]
    set parameters [dict create w [layout::grid [expr {[dict get $entry w] / double($nf)}]] l [dict get $entry l] nf $nf botc 0 viagl 100]
    dict set devices $name [rows::measure $name [dict get $entry model] $parameters]
}

# Channels
rows::channel below down
rows::channel above up
foreach name {TN TP} {
    set entry [dict get $entries $name]
    foreach terminal {s d b} {
        rows::add_net below [dict get $entry $terminal]
    }
    rows::add_net above [dict get $entry g]
}
set ports {gate guard well en en_b}
set spine_nets [rows::spine_nets $ports]
rows::set_spines $spine_nets 1.0
set spine_end [expr {1.0 + [llength $spine_nets] * $rows::spine_pitch}]

# Tub, relative to the centre of TN
#
# TN sits in an isolated p-well over deep n-well, and TP in the n-well
# that rings the deep n-well, so both bodies are on well and neither has
# a junction to the substrate.
set tn_box [dict get $devices TN bbox]
set tp_box [dict get $devices TP bbox]
set pwell_box [rows::grow $tn_box 1.2]
set tp_x [expr {[lindex $pwell_box 2] + 0.5 - [lindex $tp_box 0]}]
set tp_placed [rows::shift $tp_box $tp_x 0]
set inner [list [lindex $pwell_box 0] [expr {min([lindex $pwell_box 1], [lindex $tp_placed 1])}] \
    [lindex $tp_placed 2] [expr {max([lindex $pwell_box 3], [lindex $tp_placed 3])}]]
set dnwell_box [rows::grow $inner 1.03]
set nwell_box [rows::grow $dnwell_box 0.4]

set dx [expr {$spine_end + 1.0 - [lindex $nwell_box 0]}]
set dy [expr {[rows::channel_height below] - [lindex $nwell_box 1]}]
foreach box {pwell_box dnwell_box nwell_box} {
    set $box [rows::shift [set $box] $dx $dy]
}
layout::rect dnwell {*}$dnwell_box
layout::rect nwell {*}$nwell_box
layout::rect pwell {*}$pwell_box

rows::set_edge below [lindex $nwell_box 1]
rows::set_edge above [lindex $nwell_box 3]

dict set devices TN [rows::put [dict get $devices TN] $dx $dy]
dict set devices TP [rows::put [dict get $devices TP] [expr {$tp_x + $dx}] $dy]
foreach name {TN TP} {
    rows::fet_pins [dict get $devices $name] [dict get $entries $name] above below
}

# Wiring and ports
rows::route
set index 1
foreach net $ports {
    rows::port_label $net $index signal
    incr index
}

lassign [rows::write_cell standby_gate $out_dir [file join $views lef]] width height
puts [format "standby_gate: %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
quit -noprompt
