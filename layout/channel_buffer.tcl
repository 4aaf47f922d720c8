# Magic layout of channel_buffer, the folded-cascode buffer of guarded_input

set root [pwd]
source [file join $root layout common.tcl]
source [file join $root layout rows.tcl]
set entries [layout::cell_setup $root channel_buffer]

# Five transistor rows from the bottom, nfets below and pfets above, the
# stacked top sources in the last, and
# the two compensation capacitors in a row of their own on top, so no rail
# runs under their bottom plates. Those plates (m3) are on tb and bb. Every
# matched pair stands side by side in the same orientation.
set rows {
    {MNS1 MNS2 MN3 MN4 MRPS MCPS MCN MRN1 MRN2 MVR1 MVR2}
    {MN1 MN2 MN5 MN6 MNF MNA MNO MSN}
    {MP1 MP2 MP5 MP6 MPF MPA MPO MSP}
    {MPT MPS MRP1 MRP2 MRNS MCP MCNS MVRS}
    {MP3a MP3b MP4a MP4b}
}
set capacitors {CCP CCN}
set ports {inp out fb en en_b nb pb vdd vss}
set uses {inp signal out signal fb signal en signal en_b signal nb signal pb signal vdd power vss ground}

# Entries against the floorplan
set listed [concat {*}$rows $capacitors]
foreach name [dict keys $entries] {
    if {$name ni $listed} {
        rows::fail "channel_buffer/$name has no place in the layout"
    }
}
foreach name $listed {
    if {![dict exists $entries $name]} {
        rows::fail "channel_buffer/$name missing from sizes.tcl"
    }
    set keys [expr {$name in $capacitors ? {model w l c0 c1} : {model w l nf d g s b}}]
    foreach key $keys {
        if {![dict exists $entries $name $key]} {
            rows::fail "channel_buffer/$name has no $key in sizes.tcl"
        }
    }
}
foreach name $capacitors {
    if {[dict get $entries $name model] ne "sky130_fd_pr__cap_mim_m3_1"} {
        rows::fail "channel_buffer/$name: only sky130_fd_pr__cap_mim_m3_1 is drawn, not [dict get $entries $name model]"
    }
}
set wells {}
foreach row $rows {
    set types [lsort -unique [lmap name $row {
        expr {[string match *pfet* [dict get $entries $name model]] ? "nwell" : "pwell"}
    }]]
    if {[llength $types] != 1} {
        rows::fail "channel_buffer: row {$row} mixes nfets and pfets"
    }
    lappend wells $types
}

units internal
snap internal
drc off
cellname create channel_buffer
load channel_buffer
select top cell

# Devices, measured at the origin
#
# Transistors carry only the top gate contact and m1 on the left side of
# their guard ring, as in bias.
set devices [dict create]
foreach name [concat {*}$rows] {
    set entry [dict get $entries $name]
    set nf [dict get $entry nf]
    set finger [expr {[dict get $entry w] / double($nf)}]
    if {abs($finger * 200 - round($finger * 200)) > 1e-6} {
        rows::fail "channel_buffer/$name: finger width $finger um is off the 5 nm grid"
    }
    set parameters [dict create w [layout::grid $finger] l [dict get $entry l] nf $nf botc 0 viagl 100]
    dict set devices $name [rows::measure $name [dict get $entry model] $parameters]
}

# The generator holds W and L within 2 to 30 um and says so only on stderr,
# so the drawn capacitor is checked against its entry.
foreach name $capacitors {
    set entry [dict get $entries $name]
    set device [rows::measure $name [dict get $entry model] [dict create w [dict get $entry w] l [dict get $entry l]]]
    lassign [dict get $device cap] x0 y0 x1 y1
    if {abs($x1 - $x0 - [dict get $entry w]) > 0.003 || abs($y1 - $y0 - [dict get $entry l]) > 0.003} {
        rows::fail [format "channel_buffer/%s: drawn %.3f x %.3f um, not W %s L %s" \
            $name [expr {$x1 - $x0}] [expr {$y1 - $y0}] [dict get $entry w] [dict get $entry l]]
    }
    dict set devices $name $device
}

# Channels, the capacitors taken as one more row
set capacitor_row [llength $rows]
foreach row $rows index [lsearch -all $rows *] {
    rows::channel below_$index down
    rows::channel above_$index up
    foreach name $row {
        set entry [dict get $entries $name]
        foreach terminal {s d b} {
            rows::add_net below_$index [dict get $entry $terminal]
        }
        rows::add_net above_$index [dict get $entry g]
    }
}
rows::channel below_$capacitor_row down
foreach name $capacitors {
    foreach terminal {c0 c1} {
        rows::add_net below_$capacitor_row [dict get $entries $name $terminal]
    }
}
set spine_nets [rows::spine_nets $ports]
rows::set_spines $spine_nets 1.0
set x_rows [expr {1.0 + [llength $spine_nets] * $rows::spine_pitch + 1.0}]

# Vertical plan, bottom to top
set stack [concat $rows [list $capacitors]]
set y 0.0
set row_ys {}
foreach names $stack index [lsearch -all $stack *] {
    if {$index > 0} {
        set y [expr {$y + [rows::channel_height above_[expr {$index - 1}]]}]
    }
    set y [expr {$y + [rows::channel_height below_$index]}]
    rows::set_edge below_$index $y
    lassign [rows::extent $devices $names] ry0 ry1
    lappend row_ys [expr {$y - $ry0}]
    set y [expr {$y - $ry0 + $ry1}]
    if {$index < $capacitor_row} {
        rows::set_edge above_$index $y
    }
}

# Transistor rows, each in its own well
foreach row $rows row_y [lrange $row_ys 0 end-1] well $wells index [lsearch -all $rows *] {
    set x $x_rows
    foreach name $row {
        lassign [dict get $devices $name bbox] bx0 - bx1 -
        set device [rows::put [dict get $devices $name] [expr {$x - $bx0}] $row_y]
        dict set devices $name $device
        rows::fet_pins $device [dict get $entries $name] above_$index below_$index
        set x [expr {$x + $bx1 - $bx0 + 0.5}]
    }
    lassign [rows::extent $devices $row] wy0 wy1
    layout::rect $well $x_rows [expr {$row_y + $wy0}] [expr {$x - 0.5}] [expr {$row_y + $wy1}]
}

# Capacitors
#
# They stand 2 um apart, because Magic keeps metal3 1.34 um from any other
# capacitor (capm.11).
set x $x_rows
foreach name $capacitors {
    lassign [dict get $devices $name bbox] bx0 - bx1 -
    set device [rows::put [dict get $devices $name] [expr {$x - $bx0}] [lindex $row_ys $capacitor_row]]
    rows::cap_pins $device [dict get $entries $name] below_$capacitor_row
    set x [expr {$x + $bx1 - $bx0 + 2.0}]
}

# Wiring and ports
rows::route
set index 1
foreach net $ports {
    rows::port_label $net $index [dict get $uses $net]
    incr index
}

lassign [rows::write_cell channel_buffer $out_dir [file join $views lef]] width height
puts [format "channel_buffer: %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
quit -noprompt
