# Magic layout of tracking_buffer, the rail-to-rail buffer of guarded_input

set root [pwd]
source [file join $root layout common.tcl]
set devices [layout::cell_setup $root tracking_buffer]

units internal
snap internal
drc off
cellname create tracking_buffer
load tracking_buffer
select top cell

# Floorplan
#
# Six rows from the bottom, nfets below and pfets above, each device in
# its own guard ring. The stacks of the two mirrors alternate device by
# device, and every matched pair stands side by side. Stacks take as many
# devices as the sizes give.
proc stack_members {devices prefix} {
    return [lsort -dictionary [lmap key [dict keys $devices ${prefix}?] {
        expr {[regexp "^${prefix}\[a-z\]\$" $key] ? $key : [continue]}
    }]]
}
proc interleave {first second} {
    set list {}
    foreach a $first b $second {lappend list $a $b}
    return $list
}
set rows [list \
    [concat MS4 [stack_members $devices MB2] MB4 MS3 MB5 MNT MS5] \
    [concat [interleave [lreverse [stack_members $devices MN3]] [lreverse [stack_members $devices MN4]]] MN5 MN6] \
    {MN1 MN2} \
    {MP1 MP2} \
    [concat [interleave [stack_members $devices MP3] [stack_members $devices MP4]] MP5 MP6] \
    {MS6 MPT MB1 MB3 MB6 MS1 MS2}]
set ports {inp out fb en en_b nb pb vdd vss}
set port_use {inp signal out signal fb signal en signal en_b signal nb signal pb signal vdd power vss ground}

set placed [concat {*}$rows]
foreach name [dict keys $devices] {
    if {[lsearch -exact $placed $name] < 0} {
        error "tracking_buffer/$name is in the sizes but has no place in the floorplan"
    }
}
foreach name $placed {
    if {![dict exists $devices $name]} {
        error "tracking_buffer/$name has a place in the floorplan but no entry in the sizes"
    }
}

# Generator geometry
#
# The offsets were measured on the kit's generator with the gate contacts
# on top only, and are taken from the device centre. The placed extent is
# checked against them, so a change of the generator stops the script.
proc device_geometry {entry} {
    set nfet [string match *nfet* [dict get $entry model]]
    set nf [dict get $entry nf]
    set l [dict get $entry l]
    set finger [expr {[dict get $entry w] / double($nf)}]
    if {abs($finger * 200 - round($finger * 200)) > 1e-6} {
        error "finger width $finger um is off the 5 nm grid"
    }
    set pitch [expr {$l + 0.29}]
    set shift [expr {$nfet ? 0.155 : 0.18}]
    return [dict create nfet $nfet nf $nf l $l finger $finger pitch $pitch \
        half_x [expr {$nf * $pitch / 2.0 + 0.67}] \
        half_y [expr {$finger / 2.0 + $shift + 0.655}] \
        shift $shift pad [expr {$nfet ? 0.16 : 0.205}] \
        well [expr {$nfet ? 0.325 : 0.475}]]
}

proc place_device {name entry cx cy} {
    set geometry [device_geometry $entry]
    set parameters [list w [layout::grid [dict get $geometry finger]] l [dict get $entry l] \
        nf [dict get $entry nf] topc 1 botc 0 guard 1]
    box values 0 0 0 0
    magic::gencell sky130::[dict get $entry model] $name {*}$parameters
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent [layout::um $cx] [layout::um $cy]
    identify $name
    select cell $name
    set extent [lmap value [box values] {expr {$value * 0.005}}]
    select clear
    dict with geometry {
        set want [list [expr {$cx - $half_x - $well}] [expr {$cy - $half_y - $well}] \
            [expr {$cx + $half_x + $well}] [expr {$cy + $half_y + $well}]]
    }
    foreach got $extent expected $want {
        if {abs($got - $expected) > 0.006} {
            error "$name: generator extent $extent differs from $want"
        }
    }
}

# Terminals of one device, relative to the row's base line
#
# Every terminal rises in m2 to the channel over its row: each source and
# drain strip from its top end, each gate finger from the joined contact
# bar, and the guard ring from its top left corner.
proc device_terminals {name entry cx cy} {
    set geometry [device_geometry $entry]
    set terminals {}
    set gate [dict get $entry g]
    dict with geometry {
        set diff_top [expr {$cy + $finger / 2.0 - $shift}]
        set pad_bottom [expr {$diff_top + $pad}]
        set first [expr {$cx - $nf * $pitch / 2.0}]
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$first + $k * $pitch}]
            set net [dict get $entry [expr {$k % 2 ? "d" : "s"}]]
            lappend terminals [dict create net $net x $x y [expr {$diff_top - 0.04}] kind diffusion base $diff_top]
            if {$k < $nf} {
                lappend terminals [dict create net $gate x [expr {$x + $pitch / 2.0}] \
                    y [expr {$pad_bottom + 0.32}] kind gate base $pad_bottom]
            }
        }
        set ring_y [expr {$cy + $half_y}]
        lappend terminals [dict create net [dict get $entry b] x [expr {$cx - $half_x + 0.1}] \
            y [expr {$ring_y + 0.16}] kind ring base $ring_y \
            x0 [expr {$cx - $half_x}] x1 [expr {$cx + $half_x}]]
    }
    return $terminals
}

# Pads and via1 of one terminal
proc draw_terminal {terminal} {
    dict with terminal {
        switch $kind {
            diffusion {
                layout::rect metal1 [expr {$x - 0.16}] [expr {$base - 0.4}] [expr {$x + 0.16}] $base
                layout::rect metal2 [expr {$x - 0.13}] [expr {$base - 0.36}] [expr {$x + 0.13}] [expr {$base - 0.04}]
                layout::contact via1 via1 "" [expr {$x - 0.13}] [expr {$base - 0.33}] [expr {$x + 0.13}] [expr {$base - 0.07}]
            }
            gate {
                layout::rect metal1 [expr {$x - 0.16}] $base [expr {$x + 0.16}] [expr {$base + 0.32}]
                layout::rect metal2 [expr {$x - 0.13}] $base [expr {$x + 0.13}] [expr {$base + 0.32}]
                layout::contact via1 via1 "" [expr {$x - 0.13}] [expr {$base + 0.03}] [expr {$x + 0.13}] [expr {$base + 0.29}]
            }
            ring {
                layout::rect metal1 [expr {$x0 - 0.145}] [expr {$base - 0.145}] [expr {$x1 + 0.145}] [expr {$base + 0.145}]
                layout::contact mcon mcon "" [expr {$x0 + 0.05}] [expr {$base - 0.085}] [expr {$x1 - 0.05}] [expr {$base + 0.085}]
                layout::rect metal2 [expr {$x - 0.13}] [expr {$base - 0.16}] [expr {$x + 0.13}] [expr {$base + 0.16}]
                layout::contact via1 via1 "" [expr {$x - 0.13}] [expr {$base - 0.13}] [expr {$x + 0.13}] [expr {$base + 0.13}]
            }
        }
    }
}

# Gate contacts of all fingers joined in m1
proc draw_gate_bar {entry cx cy} {
    set geometry [device_geometry $entry]
    dict with geometry {
        set bottom [expr {$cy + $finger / 2.0 - $shift + $pad}]
        set first [expr {$cx - $nf * $pitch / 2.0}]
        layout::rect metal1 [expr {$first + 0.165}] $bottom [expr {$first + $nf * $pitch - 0.165}] [expr {$bottom + 0.23}]
    }
}

# Rows across, centred on the widest
set gap 0.9
set margin 1.5
set row_widths {}
foreach row $rows {
    set width [expr {-$gap}]
    foreach name $row {
        set width [expr {$width + 2.0 * [dict get [device_geometry [dict get $devices $name]] half_x] + $gap}]
    }
    lappend row_widths $width
}
set inner_width [tcl::mathfunc::max {*}$row_widths]
set cell_width [expr {$inner_width + 2.0 * $margin}]

set centres [dict create]
set row_heights {}
foreach row $rows width $row_widths {
    set cursor [expr {$margin + ($inner_width - $width) / 2.0}]
    set height 0.0
    foreach name $row {
        set geometry [device_geometry [dict get $devices $name]]
        set half_x [dict get $geometry half_x]
        set half_y [dict get $geometry half_y]
        dict set centres $name [list [expr {$cursor + $half_x}] $half_y]
        set cursor [expr {$cursor + 2.0 * $half_x + $gap}]
        set height [expr {max($height, 2.0 * $half_y)}]
    }
    lappend row_heights $height
}

# Terminals per row, with y still relative to the row's base line
set row_terminals {}
foreach row $rows {
    set terminals {}
    foreach name $row {
        lassign [dict get $centres $name] cx cy
        lappend terminals {*}[device_terminals $name [dict get $devices $name] $cx $cy]
    }
    lappend row_terminals $terminals
}

set net_rows [dict create]
set net_xs [dict create]
foreach terminals $row_terminals index [lsearch -all $rows *] {
    foreach terminal $terminals {
        set net [dict get $terminal net]
        if {![dict exists $net_rows $net] || [lsearch -exact [dict get $net_rows $net] $index] < 0} {
            dict lappend net_rows $net $index
        }
        dict lappend net_xs $net [dict get $terminal x]
    }
}
foreach port $ports {
    if {![dict exists $net_rows $port]} {
        error "port $port reaches no device"
    }
}

# Spines
#
# A net that reaches more than one channel, and every port, gets an m4
# spine near the middle of its terminals. Only spines use m4, so they
# need to keep clear of each other alone.
proc spine_width {net} {
    return [expr {$net in {vdd vss} ? 1.0 : 0.4}]
}

set spines [dict create]
proc spine_free {x width} {
    global spines cell_width margin
    if {$x - $width / 2.0 < $margin || $x + $width / 2.0 > $cell_width - $margin} {
        return 0
    }
    dict for {net spine} $spines {
        if {abs($x - [dict get $spine x]) < ($width + [dict get $spine width]) / 2.0 + 0.5} {
            return 0
        }
    }
    return 1
}

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc find_spine_x {wanted width} {
    for {set step 0} {$step < 100000} {incr step} {
        set x [layout::grid [expr {$wanted + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.1}]]
        if {[spine_free $x $width]} {
            return $x
        }
    }
    error "no room for a spine near $wanted"
}

set spine_nets {}
dict for {net indices} $net_rows {
    if {[llength $indices] > 1 || $net in $ports} {
        lappend spine_nets $net
    }
}

foreach net [lsort $spine_nets] {
    set width [spine_width $net]
    dict set spines $net [dict create x [find_spine_x [mean [dict get $net_xs $net]] $width] width $width]
}

# Tracks
#
# Each net gets one m3 segment in the channel over a row, reaching all its
# risers and its spine. Segments share a track where they do not overlap.
set track_pitch 0.8
set channels {}
foreach terminals $row_terminals {
    set extents [dict create]
    foreach terminal $terminals {
        dict lappend extents [dict get $terminal net] [dict get $terminal x]
    }
    set segments {}
    dict for {net xs} $extents {
        if {[dict exists $spines $net]} {
            lappend xs [dict get $spines $net x]
        }
        lappend segments [list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
    }
    set track_ends {}
    set assigned [dict create]
    foreach segment [lsort -real -index 1 $segments] {
        lassign $segment net x0 x1
        set track -1
        foreach end $track_ends index [lsearch -all $track_ends *] {
            if {$end + 0.5 <= $x0} {
                set track $index
                break
            }
        }
        if {$track < 0} {
            set track [llength $track_ends]
            lappend track_ends $x1
        } else {
            lset track_ends $track $x1
        }
        dict set assigned $net [list $track $x0 $x1]
    }
    lappend channels [dict create tracks [llength $track_ends] segments $assigned]
}

# Heights
#
# We keep 4 um from the last p-tap of the nfets to the n-well.
set row_bases {}
set channel_bases {}
set y $margin
set first_pfet_row [lsearch -exact $rows {MP1 MP2}]
foreach row $rows height $row_heights channel $channels index [lsearch -all $rows *] {
    if {$index == $first_pfet_row} {
        set y [expr {max($y, [lindex $row_bases end] + [lindex $row_heights $index-1] + 4.8)}]
    }
    lappend row_bases $y
    set channel_y [expr {$y + $height + 0.9}]
    lappend channel_bases $channel_y
    set y [expr {$channel_y + [dict get $channel tracks] * $track_pitch + 0.2 + 1.2}]
}
set cell_height [expr {$y + 2.0}]

proc track_y {index track} {
    global channel_bases track_pitch
    return [expr {[lindex $channel_bases $index] + 0.5 + $track * $track_pitch}]
}

# Devices
foreach row $rows base $row_bases {
    foreach name $row {
        lassign [dict get $centres $name] cx cy
        set entry [dict get $devices $name]
        place_device $name $entry $cx [expr {$base + $cy}]
    }
}
foreach row $rows base $row_bases {
    foreach name $row {
        lassign [dict get $centres $name] cx cy
        draw_gate_bar [dict get $devices $name] $cx [expr {$base + $cy}]
    }
}

# n-well over the pfet rows and their channels, tied by the pfet rings
set well_x0 $cell_width
set well_x1 0.0
foreach row [lrange $rows $first_pfet_row end] {
    foreach name $row {
        lassign [dict get $centres $name] cx
        set half_x [dict get [device_geometry [dict get $devices $name]] half_x]
        set well_x0 [expr {min($well_x0, $cx - $half_x - 0.475)}]
        set well_x1 [expr {max($well_x1, $cx + $half_x + 0.475)}]
    }
}
layout::rect nwell $well_x0 [expr {[lindex $row_bases $first_pfet_row] - 0.475}] \
    $well_x1 [expr {[lindex $row_bases end] + [lindex $row_heights end] + 0.475}]

# Risers and tracks
set track_spans [dict create]
foreach terminals $row_terminals base $row_bases channel $channels index [lsearch -all $rows *] {
    foreach terminal $terminals {
        dict set terminal y [expr {$base + [dict get $terminal y]}]
        dict set terminal base [expr {$base + [dict get $terminal base]}]
        draw_terminal $terminal
        set net [dict get $terminal net]
        set x [dict get $terminal x]
        set top [track_y $index [lindex [dict get $channel segments $net] 0]]
        layout::rect metal2 [expr {$x - 0.1}] [dict get $terminal y] [expr {$x + 0.1}] $top
        layout::rect metal2 [expr {$x - 0.14}] [expr {$top - 0.185}] [expr {$x + 0.14}] [expr {$top + 0.185}]
        layout::contact via2 via2 "" [expr {$x - 0.14}] [expr {$top - 0.14}] [expr {$x + 0.14}] [expr {$top + 0.14}]
    }
    dict for {net segment} [dict get $channel segments] {
        lassign $segment track x0 x1
        set y [track_y $index $track]
        layout::rect metal3 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
        if {[dict exists $spines $net]} {
            set x [dict get $spines $net x]
            layout::contact via3 via3 "" [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            dict lappend track_spans $net $y
        }
    }
}

# Spines, the ports' over the full height
dict for {net spine} $spines {
    set x [dict get $spine x]
    set half [expr {[dict get $spine width] / 2.0}]
    if {$net in $ports} {
        set y0 0.5
        set y1 [expr {$cell_height - 0.5}]
    } else {
        set y0 [expr {[tcl::mathfunc::min {*}[dict get $track_spans $net]] - 0.3}]
        set y1 [expr {[tcl::mathfunc::max {*}[dict get $track_spans $net]] + 0.3}]
    }
    layout::rect metal4 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Ports, on the spines above the last channel
foreach port $ports index [lsearch -all $ports *] {
    set x [dict get $spines $port x]
    layout::to_box [expr {$x - 0.2}] [expr {$cell_height - 1.6}] [expr {$x + 0.2}] [expr {$cell_height - 0.8}]
    label $port c metal4
    port make [expr {$index + 1}]
    port use [dict get $port_use $port]
    port class inout
}

# Outputs
select top cell
property FIXED_BBOX [list 0 0 [expr {round($cell_width * 200)}] [expr {round($cell_height * 200)}]]
layout::write_views tracking_buffer $out_dir [file join $views lef]

puts [format "tracking_buffer: %.2f x %.2f um, %.0f um2" $cell_width $cell_height [expr {$cell_width * $cell_height}]]
quit -noprompt
