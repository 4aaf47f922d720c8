# Device rows and channel routing of the small analog cells

namespace eval rows {
    variable track_width 0.4
    variable track_pitch 0.8
    variable drop_width 0.3
    variable spine_width 0.4
    variable spine_pitch 1.0
    variable channel_margin 0.5
    # MiM plates come down to m1 this far under the capacitor
    variable plate_reach 3.5

    variable pins {}
    variable channels [dict create]
    variable spines [dict create]
}

# Magic goes on after a script error and exits 0, so make would not stop.
proc rows::fail {message} {
    puts stderr $message
    exit 1
}

# bounding box of one layer's paint under a box, with the top cell expanded
proc rows::find_paint {layer x0 y0 x1 y1} {
    layout::to_box $x0 $y0 $x1 $y1
    select area $layer
    set found [lmap value [select bbox] {expr {$value * 0.005}}]
    select clear
    lassign $found fx0 fy0 fx1 fy1
    if {[llength $found] != 4 || $fx1 <= $fx0 || $fy1 <= $fy0} {
        fail "no $layer found in [list $x0 $y0 $x1 $y1]"
    }
    return $found
}

proc rows::grow {box margin} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]]
}

proc rows::shift {box dx dy} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# Draw a device at the origin, note its paint and remove it again. The
# cell definition stays and is placed later with `put`.
proc rows::measure {name model parameters {turn 0}} {
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$parameters
    set cell [instance list celldef $name]
    select cell $name
    delete
    if {$turn} {
        getcell $cell 90 child 0 0 parent 0 0
    } else {
        getcell $cell child 0 0 parent 0 0
    }
    identify $name
    select cell $name
    set bbox [lmap value [box values] {expr {$value * 0.005}}]
    select clear
    select top cell
    expand
    set device [dict create name $name cell $cell turn $turn bbox $bbox]
    if {[string match *fet* $model]} {
        set gate_type [expr {[string match *pfet* $model] ? "mvpmos" : "mvnmos"}]
        lassign [find_paint $gate_type {*}$bbox] cx0 cy0 cx1 cy1
        set nf [dict get $parameters nf]
        set l [dict get $parameters l]
        set pitch [expr {$nf > 1 ? ($cx1 - $cx0 - $l) / ($nf - 1) : 0.0}]

        # One gate strip over each finger and one m1 stripe beside each.
        # The generator centres the outer stripes 0.145 um off the gate.
        set gates {}
        set centers [list [expr {$cx0 - 0.145}]]
        for {set finger 0} {$finger < $nf} {incr finger} {
            set fx0 [expr {$cx0 + $finger * $pitch}]
            set fx1 [expr {$fx0 + $l}]
            lappend gates [find_paint metal1 $fx0 [expr {$cy1 + 0.05}] $fx1 [expr {$cy1 + 0.6}]]
            if {$finger > 0} {
                lappend centers [expr {$fx0 - ($pitch - $l) / 2.0}]
            }
        }
        lappend centers [expr {$cx1 + 0.145}]
        set stripes {}
        foreach center $centers {
            lappend stripes [find_paint metal1 [expr {$center - 0.25}] $cy0 [expr {$center + 0.25}] $cy1]
        }
        dict set device gates $gates
        dict set device stripes $stripes
        lassign $bbox bx0 by0 bx1 by1
        dict set device ring [find_paint metal1 $bx0 $by0 [expr {$cx0 - 0.4}] $by1]
    } elseif {[string match *res* $model] && $turn} {
        # end contacts and the m1 on the short sides of the ring
        lassign $bbox bx0 by0 bx1 by1
        set half [expr {$by1 / 2.0}]
        dict set device left_end [find_paint metal1 [expr {$bx0 + 0.6}] -$half [expr {$bx0 + 10.0}] $half]
        dict set device right_end [find_paint metal1 [expr {$bx1 - 10.0}] -$half [expr {$bx1 - 0.6}] $half]
        dict set device left_ring [find_paint metal1 $bx0 $by0 [expr {$bx0 + 0.55}] $by1]
        dict set device right_ring [find_paint metal1 [expr {$bx1 - 0.55}] $by0 $bx1 $by1]
    } elseif {[string match *cap_mim_m3* $model]} {
        # capacitor, top plate m4 and the bottom plate's end contact on its
        # right, with room under the bottom edge for the plates' pins
        variable plate_reach
        lassign $bbox bx0 by0 bx1 by1
        set cap [find_paint mimcap {*}$bbox]
        lassign $cap cx0 cy0 cx1 cy1
        dict set device cap $cap
        dict set device top [find_paint metal4 $bx0 $by0 $cx1 $by1]
        dict set device bottom [find_paint metal4 [expr {$cx1 + 0.5}] $by0 $bx1 $by1]
        dict set device bbox [list $bx0 [expr {min($by0, $cy0 - $plate_reach)}] $bx1 $by1]
    }
    select cell $name
    delete
    select clear
    return $device
}

# lowest and highest y of the devices' boxes, as measured at the origin
proc rows::extent {devices names} {
    set y0 0
    set y1 0
    foreach name $names {
        lassign [dict get $devices $name bbox] - by0 - by1
        set y0 [expr {min($y0, $by0)}]
        set y1 [expr {max($y1, $by1)}]
    }
    return [list $y0 $y1]
}

proc rows::put {device x y} {
    set cell [dict get $device cell]
    if {[dict get $device turn]} {
        getcell $cell 90 child 0 0 parent [layout::um $x] [layout::um $y]
    } else {
        getcell $cell child 0 0 parent [layout::um $x] [layout::um $y]
    }
    identify [dict get $device name]
    select clear
    dict set device x $x
    dict set device y $y
    return $device
}

proc rows::at {device piece} {
    return [shift [dict get $device $piece] [dict get $device x] [dict get $device y]]
}

# Pins of a placed transistor: sources on the even stripes from the left
proc rows::fet_pins {device nets top bottom} {
    set dx [dict get $device x]
    set dy [dict get $device y]
    foreach gate [dict get $device gates] {
        lassign [shift $gate $dx $dy] x0 - x1 y1
        pin [dict get $nets g] $top [expr {($x0 + $x1) / 2.0}] $y1 up
    }
    set index 0
    foreach stripe [dict get $device stripes] {
        lassign [shift $stripe $dx $dy] x0 y0 x1 -
        pin [dict get $nets [expr {$index % 2 ? "d" : "s"}]] $bottom [expr {($x0 + $x1) / 2.0}] $y0 down
        incr index
    }
    lassign [at $device ring] x0 y0 x1 -
    pin [dict get $nets b] $bottom [expr {($x0 + $x1) / 2.0}] $y0 down
}

# Pins of a placed MiM capacitor, both plates dropping into the channel
# below. Magic extracts the top plate first and LVS does not swap the
# plates, so c0 goes on the top plate and c1 on the bottom plate (m3).
proc rows::cap_pins {device nets channel} {
    lassign [at $device top] x0 y0
    plate_pin [dict get $nets c0] $channel [expr {$x0 + 0.5}] $y0 [lindex [at $device cap] 1]
    lassign [at $device bottom] x0 y0 x1
    plate_pin [dict get $nets c1] $channel [expr {($x0 + $x1) / 2.0}] $y0 [lindex [at $device cap] 1]
}

# m4 tab from a plate down to an m1 pad, one via at each step. Magic keeps
# metal3 1.34 um from a capacitor (capm.11), so the m3 step ends 1.5 um
# under it.
proc rows::plate_pin {net channel x plate_y cap_y} {
    variable plate_reach
    set y1 [expr {$cap_y - $plate_reach + 0.2}]
    set y2 [expr {$y1 + 0.8}]
    set y3 [expr {$y2 + 0.8}]
    layout::rect metal4 [expr {$x - 0.24}] [expr {$y3 - 0.2}] [expr {$x + 0.24}] [expr {$plate_y + 0.3}]
    layout::rect via3 [expr {$x - 0.16}] [expr {$y3 - 0.16}] [expr {$x + 0.16}] [expr {$y3 + 0.16}]
    layout::rect metal3 [expr {$x - 0.2}] [expr {$y2 - 0.2}] [expr {$x + 0.2}] [expr {$y3 + 0.2}]
    layout::rect via2 [expr {$x - 0.15}] [expr {$y2 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    layout::rect metal2 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
    layout::rect via1 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y1 + 0.15}]
    layout::rect metal1 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y1 + 0.2}]
    pin $net $channel $x $y1 down
}

proc rows::pin {net channel x y direction} {
    variable pins
    lappend pins [dict create net $net channel $channel x $x y $y direction $direction]
}

# A channel's tracks run away from its edge, upward or downward.
proc rows::channel {name direction} {
    variable channels
    dict set channels $name [dict create direction $direction nets {}]
}

proc rows::add_net {channel net} {
    variable channels
    set nets [dict get $channels $channel nets]
    if {$net ni $nets} {
        dict set channels $channel nets [linsert $nets end $net]
    }
}

proc rows::channel_height {name} {
    variable channels
    variable track_pitch
    variable channel_margin
    return [expr {[llength [dict get $channels $name nets]] * $track_pitch + 2 * $channel_margin}]
}

proc rows::set_edge {name y} {
    variable channels
    dict set channels $name edge $y
}

proc rows::track_y {channel net} {
    variable channels
    variable track_pitch
    variable channel_margin
    set index [lsearch -exact [dict get $channels $channel nets] $net]
    set offset [expr {$channel_margin + ($index + 0.5) * $track_pitch}]
    if {[dict get $channels $channel direction] eq "up"} {
        return [expr {[dict get $channels $channel edge] + $offset}]
    }
    return [expr {[dict get $channels $channel edge] - $offset}]
}

# Nets that need a spine, in a fixed order: ports first
proc rows::spine_nets {ports} {
    variable channels
    set reach [dict create]
    dict for {name channel} $channels {
        foreach net [dict get $channel nets] {
            dict lappend reach $net $name
        }
    }
    set nets $ports
    foreach net [lsort [dict keys $reach]] {
        if {$net ni $nets && [llength [dict get $reach $net]] > 1} {
            lappend nets $net
        }
    }
    return $nets
}

proc rows::set_spines {nets x0} {
    variable spines
    variable spine_pitch
    set spines [dict create]
    set index 0
    foreach net $nets {
        dict set spines $net [expr {$x0 + $index * $spine_pitch}]
        incr index
    }
}

# Drops, tracks and spines of every pin
#
# Gates rise into the channel above their row, and drains, sources and
# guard rings drop into the one below, so the m1 drops of one channel come
# from one side and never cross. A net gets one m2 track in each channel it
# reaches. Nets in more than one channel, and ports, also get an m3 spine
# at the left edge, where every track of the net ends on a via.
proc rows::route {} {
    variable pins
    variable channels
    variable spines
    variable track_width
    variable drop_width
    variable spine_width
    set half_track [expr {$track_width / 2.0}]
    set half_drop [expr {$drop_width / 2.0}]
    set spans [dict create]
    set levels [dict create]

    # m1 drops and via1
    foreach pin $pins {
        dict with pin {
            set ty [track_y $channel $net]
            if {$direction eq "up"} {
                layout::rect metal1 [expr {$x - $half_drop}] [expr {$y - 0.05}] [expr {$x + $half_drop}] [expr {$ty + $half_track}]
            } else {
                layout::rect metal1 [expr {$x - $half_drop}] [expr {$ty - $half_track}] [expr {$x + $half_drop}] [expr {$y + 0.05}]
            }
            layout::rect via1 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
            dict lappend spans "$channel $net" $x
        }
    }

    # m2 tracks, out to the spine where there is one
    dict for {key xs} $spans {
        lassign $key channel net
        set ty [track_y $channel $net]
        if {[dict exists $spines $net]} {
            set sx [dict get $spines $net]
            lappend xs $sx
            layout::rect via2 [expr {$sx - 0.15}] [expr {$ty - 0.15}] [expr {$sx + 0.15}] [expr {$ty + 0.15}]
            dict lappend levels $net $ty
        }
        set xs [lsort -real $xs]
        layout::rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$ty - $half_track}] \
            [expr {[lindex $xs end] + 0.2}] [expr {$ty + $half_track}]
    }

    # m3 spines, at least 3 um long to carry a port label
    dict for {net sx} $spines {
        set ys [lsort -real [dict get $levels $net]]
        set y0 [expr {[lindex $ys 0] - 0.2}]
        set y1 [expr {max([lindex $ys end] + 0.2, $y0 + 3.0)}]
        layout::rect metal3 [expr {$sx - $spine_width / 2.0}] $y0 [expr {$sx + $spine_width / 2.0}] $y1
        dict set spines $net [list $sx $y0 $y1]
    }
}

# Port label on the middle of a spine
proc rows::port_label {net index use} {
    variable spines
    variable spine_width
    lassign [dict get $spines $net] sx y0 y1
    set middle [expr {($y0 + $y1) / 2.0}]
    layout::to_box [expr {$sx - $spine_width / 2.0}] [expr {$middle - 0.5}] [expr {$sx + $spine_width / 2.0}] [expr {$middle + 0.5}]
    label $net c metal3
    port make $index
    port use $use
    port class inout
}

# GDS, .mag and LEF of the finished cell
proc rows::write_cell {cell out_dir lef_dir} {
    select top cell
    lassign [box values] x0 y0 x1 y1
    set bbox [list [expr {int(floor($x0 / 20.0)) * 20 - 100}] [expr {int(floor($y0 / 20.0)) * 20 - 100}] \
        [expr {int(ceil($x1 / 20.0)) * 20 + 100}] [expr {int(ceil($y1 / 20.0)) * 20 + 100}]]
    property FIXED_BBOX $bbox
    layout::write_views $cell $out_dir $lef_dir
    lassign $bbox x0 y0 x1 y1
    return [list [expr {($x1 - $x0) * 0.005}] [expr {($y1 - $y0) * 0.005}]]
}
