# Magic layout of bias, the beta multiplier of guarded_input with its enable

set root [pwd]
source [file join $root layout common.tcl]
source [file join $root layout rows.tcl]
set entries [layout::cell_setup $root bias]

# One row of transistors, left to right, over the resistors. M2a to M2d
# flank M1, and S3, which mirrors M1 too, sits next to them. P1 and P2
# stand side by side in their own n-well at the right. The start-up's
# pull-up stack is folded into rows of its own above, each in its n-well.
set nfet_row {MI2 E1 S4 S5 M2a M2b M1 M2c M2d S3}
set pull_up [lsort -dictionary [lmap key [dict keys $entries S2?] {
    expr {[regexp {^S2[a-z]$} $key] ? $key : [continue]}
}]]
set pfet_row {P1 P2 E2 S1 MI1}
set resistors {}
dict for {name entry} $entries {
    if {[string match *res_high_po* [dict get $entry model]]} {
        lappend resistors $name
    }
}
set listed [concat $nfet_row $pfet_row $pull_up $resistors]
foreach name [dict keys $entries] {
    if {$name ni $listed} {
        rows::fail "bias/$name has no place in the layout"
    }
}
foreach name [concat $nfet_row $pfet_row $pull_up] {
    if {![dict exists $entries $name]} {
        rows::fail "bias/$name missing from sizes.tcl"
    }
}

# Resistor chain, from the end that leaves the block to the end on the body
# net. Each net inside the chain joins exactly two resistors.
set body [dict get $entries [lindex $resistors 0] body]
set ends [dict create]
foreach name $resistors {
    foreach terminal {plus minus} {
        dict lappend ends [dict get $entries $name $terminal] $name
    }
}
set chain_start ""
dict for {net users} $ends {
    if {[llength $users] == 1 && $net ne $body} {
        set chain_start $net
    }
}
if {$chain_start eq ""} {
    rows::fail "bias: the resistors do not form a chain that ends on $body"
}
set chain {}
set chain_nets [list $chain_start]
set net $chain_start
while {[llength $chain] < [llength $resistors]} {
    set next ""
    foreach name [dict get $ends $net] {
        if {$name ni $chain} {
            set next $name
        }
    }
    if {$next eq ""} {
        rows::fail "bias: resistor chain breaks at $net"
    }
    lappend chain $next
    set entry [dict get $entries $next]
    set net [expr {[dict get $entry plus] eq $net ? [dict get $entry minus] : [dict get $entry plus]}]
    lappend chain_nets $net
}
if {$net ne $body} {
    rows::fail "bias: resistor chain ends on $net, not on $body"
}

units internal
snap internal
drc off
cellname create bias
load bias
select top cell

# Devices, measured at the origin
#
# Transistors carry only the top gate contact and m1 on the left side of
# their guard ring. Resistors are turned to lie along x, with m1 on the
# short sides of their rings.
set devices [dict create]
foreach name [concat $nfet_row $pfet_row $pull_up] {
    set entry [dict get $entries $name]
    set nf [dict get $entry nf]
    set parameters [dict create w [layout::grid [expr {[dict get $entry w] / double($nf)}]] l [dict get $entry l] nf $nf botc 0 viagl 100]
    dict set devices $name [rows::measure $name [dict get $entry model] $parameters]
}
foreach name $chain {
    set entry [dict get $entries $name]
    set parameters [dict create w [dict get $entry w] l [dict get $entry l] viagt 100 viagb 100]
    set device [rows::measure $name [dict get $entry model] $parameters 1]
    dict set devices $name $device
}

# Pull-up rows
#
# The stack is cut into as few rows as keep each within the width of the
# transistor row or the resistors, whichever is wider, and the pieces are
# made as even as the count allows.
proc row_width {devices names} {
    set width -0.5
    foreach name $names {
        lassign [dict get $devices $name bbox] bx0 - bx1 -
        set width [expr {$width + $bx1 - $bx0 + 0.5}]
    }
    return $width
}
set room [expr {[row_width $devices $nfet_row] + 2.0 + [row_width $devices $pfet_row]}]
foreach name $chain {
    lassign [dict get $devices $name bbox] bx0 - bx1 -
    set room [expr {max($room, $bx1 - $bx0)}]
}
set stack_rows {}
set count [expr {max(1, int(ceil([row_width $devices $pull_up] / $room)))}]
set total [llength $pull_up]
while {$total > 0} {
    set stack_rows {}
    for {set index 0} {$index < $count} {incr index} {
        set first [expr {($index * $total + $count - 1) / $count}]
        set next [expr {(($index + 1) * $total + $count - 1) / $count}]
        lappend stack_rows [lrange $pull_up $first [expr {$next - 1}]]
    }
    set widest [tcl::mathfunc::max {*}[lmap names $stack_rows {row_width $devices $names}]]
    if {$widest <= $room || $count >= $total} {
        break
    }
    incr count
}

# Channels
rows::channel resistors_above up
rows::channel below down
rows::channel above up
rows::add_net resistors_above $body
rows::add_net resistors_above $chain_start
foreach name [concat $nfet_row $pfet_row] {
    set entry [dict get $entries $name]
    foreach terminal {s d b} {
        rows::add_net below [dict get $entry $terminal]
    }
    rows::add_net above [dict get $entry g]
}
foreach names $stack_rows index [lsearch -all $stack_rows *] {
    rows::channel stack_below_$index down
    rows::channel stack_above_$index up
    foreach name $names {
        set entry [dict get $entries $name]
        foreach terminal {d s b} {
            rows::add_net stack_below_$index [dict get $entry $terminal]
        }
        rows::add_net stack_above_$index [dict get $entry g]
    }
}
set ports {en en_b nb pb vdd vss}
set spine_nets [rows::spine_nets $ports]
rows::set_spines $spine_nets 1.0
set x_rows [expr {1.0 + [llength $spine_nets] * $rows::spine_pitch + 1.0}]

# Vertical plan, bottom to top
set resistor_top 0.5
foreach name $chain {
    lassign [dict get $devices $name bbox] - by0 - by1
    set resistor_top [expr {$resistor_top + $by1 - $by0 + 0.2}]
}
rows::set_edge resistors_above $resistor_top
set y [expr {$resistor_top + [rows::channel_height resistors_above] + [rows::channel_height below]}]
rows::set_edge below $y
lassign [rows::extent $devices [concat $nfet_row $pfet_row]] ry0 ry1
set row_y [expr {$y - $ry0}]
set y [expr {$row_y + $ry1}]
rows::set_edge above $y
set channel_above above
set stack_ys {}
foreach names $stack_rows index [lsearch -all $stack_rows *] {
    set y [expr {$y + [rows::channel_height $channel_above] + [rows::channel_height stack_below_$index]}]
    rows::set_edge stack_below_$index $y
    lassign [rows::extent $devices $names] sy0 sy1
    lappend stack_ys [expr {$y - $sy0}]
    set y [expr {$y - $sy0 + $sy1}]
    set channel_above stack_above_$index
    rows::set_edge $channel_above $y
}

# Transistors, the p-well group and then the n-well group
#
# The groups stand 2 um apart, which keeps the n-well and its thick-oxide
# marker clear of the nfet guard rings.
set x $x_rows
foreach {group well} [list $nfet_row pwell $pfet_row nwell] {
    set group_x0 $x
    foreach name $group {
        lassign [dict get $devices $name bbox] bx0 - bx1 -
        set device [rows::put [dict get $devices $name] [expr {$x - $bx0}] $row_y]
        dict set devices $name $device
        rows::fet_pins $device [dict get $entries $name] above below
        set x [expr {$x + $bx1 - $bx0 + 0.5}]
    }
    lassign [rows::extent $devices $group] wy0 wy1
    layout::rect $well $group_x0 [expr {$row_y + $wy0}] [expr {$x - 0.5}] [expr {$row_y + $wy1}]
    set x [expr {$x + 1.5}]
}

# Pull-up rows, from the left like the transistor row
foreach names $stack_rows stack_y $stack_ys index [lsearch -all $stack_rows *] {
    set x $x_rows
    foreach name $names {
        lassign [dict get $devices $name bbox] bx0 - bx1 -
        set device [rows::put [dict get $devices $name] [expr {$x - $bx0}] $stack_y]
        dict set devices $name $device
        rows::fet_pins $device [dict get $entries $name] stack_above_$index stack_below_$index
        set x [expr {$x + $bx1 - $bx0 + 0.5}]
    }
    lassign [rows::extent $devices $names] wy0 wy1
    layout::rect nwell $x_rows [expr {$stack_y + $wy0}] [expr {$x - 0.5}] [expr {$stack_y + $wy1}]
}

# Resistor chain, first unit on top, joined at alternate ends
set resistor_x0 $x_rows
set y [expr {$resistor_top - 0.1}]
foreach name $chain {
    lassign [dict get $devices $name bbox] bx0 by0 - by1
    set device [rows::put [dict get $devices $name] [expr {$resistor_x0 - $bx0}] [expr {$y - $by1}]]
    dict set devices $name $device
    foreach piece {left_end right_end left_ring right_ring} {
        dict set placed $name $piece [rows::at $device $piece]
    }
    set y [expr {$y - ($by1 - $by0) - 0.2}]
}
set count [llength $chain]
for {set index 0} {$index < $count - 1} {incr index} {
    set upper [lindex $chain $index]
    set lower [lindex $chain [expr {$index + 1}]]
    set side [expr {$index % 2 ? "left_end" : "right_end"}]
    lassign [dict get $placed $upper $side] x0 - x1 y1
    lassign [dict get $placed $lower $side] - y0 - -
    set middle [expr {($x0 + $x1) / 2.0}]
    layout::rect metal1 [expr {$middle - 0.2}] $y0 [expr {$middle + 0.2}] $y1
}

# Ring sides joined into one vss strap on each end
foreach side {left_ring right_ring} {
    lassign [dict get $placed [lindex $chain 0] $side] x0 - x1 y1
    lassign [dict get $placed [lindex $chain end] $side] - y0 - -
    layout::rect metal1 $x0 $y0 $x1 $y1
    dict set straps $side [list $x0 $y0 $x1 $y1]
}

# Last free end to its ring strap, first free end up to the channel
set last [lindex $chain end]
if {$count % 2} {
    lassign [dict get $placed $last right_end] x0 y0 x1 y1
    layout::rect metal1 [expr {$x1 - 0.3}] $y0 [lindex [dict get $straps right_ring] 0] $y1
} else {
    lassign [dict get $placed $last left_end] x0 y0 x1 y1
    layout::rect metal1 [lindex [dict get $straps left_ring] 2] $y0 [expr {$x0 + 0.3}] $y1
}
lassign [dict get $placed [lindex $chain 0] left_end] x0 - x1 y1
rows::pin $chain_start resistors_above [expr {($x0 + $x1) / 2.0}] $y1 up
lassign [dict get $straps left_ring] x0 - x1 y1
rows::pin $body resistors_above [expr {($x0 + $x1) / 2.0}] $y1 up

# Wiring and ports
rows::route
set uses {en signal en_b signal nb signal pb signal vdd power vss ground}
set index 1
foreach net $ports {
    rows::port_label $net $index [dict get $uses $net]
    incr index
}

lassign [rows::write_cell bias $out_dir [file join $views lef]] width height
puts [format "bias: %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
quit -noprompt
