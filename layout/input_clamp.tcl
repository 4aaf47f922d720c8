# Magic layout of input_clamp, the pad protection of guarded_input

set root [pwd]
source [file join $root layout common.tcl]
source [file join $root ladis sizes.tcl]

set build [file join $root [expr {[info exists env(LADIS_BUILD)] ? $env(LADIS_BUILD) : "build"}]]
set views [file join $build views]
set sizes [::ladis::sizes::read [file join $views blocks guarded_input sizes.tcl]]
set bus [dict get $sizes bus width]
set out_dir [file join $build guarded_input]
file mkdir $out_dir [file join $views lef]

units internal
snap internal
drc off
cellname create input_clamp
load input_clamp
select top cell

# Tap grid of one diode array
#
# The generator gives each unit its own narrow ring. We fill the space
# from one ring to the next (0.34 to 1.32 um from a unit's edge) with tap,
# li, m1 and m2 of the ring net and add a middle row of contacts, so the
# ring net becomes one mesh. No
# contact rectangle of ours overlaps a generator contact: Magic cuts each
# cell on its own, and overlapping cut arrays would break the licon rules.
proc tap_grid {array tap_type contact_type tally {up_to_m3 0}} {
    dict with array {
        set grid_x0 [expr {$x0 - 1.32}]
        set grid_x1 [expr {$x1 + 1.32}]
        set grid_y0 [expr {$y0 - 1.32}]
        set grid_y1 [expr {$y1 + 1.32}]
        set layers [list $tap_type locali metal1 metal2]
        if {$up_to_m3} {
            lappend layers metal3
        }
        for {set row 0} {$row <= $rows} {incr row} {
            set edge [expr {$y0 + $row * $pitch_y}]
            layout::rect $layers $grid_x0 [expr {$edge - 1.32}] $grid_x1 [expr {$edge - 0.34}]
            layout::contact $contact_type licon $tally \
                [expr {$grid_x0 + 0.12}] [expr {$edge - 0.98}] [expr {$grid_x1 - 0.12}] [expr {$edge - 0.68}]
            foreach {type kind} {mcon mcon via1 via1 via2 via2} {
                if {$kind eq "via2" && !$up_to_m3} continue
                layout::contact $type $kind $tally \
                    [expr {$grid_x0 + 0.06}] [expr {$edge - 1.26}] [expr {$grid_x1 - 0.06}] [expr {$edge - 0.40}]
            }
        }
        for {set column 0} {$column <= $columns} {incr column} {
            set edge [expr {$x0 + $column * $pitch_x}]
            layout::rect $layers [expr {$edge - 1.32}] $grid_y0 [expr {$edge - 0.34}] $grid_y1
            for {set row 0} {$row < $rows} {incr row} {
                set bottom [expr {$y0 + $row * $pitch_y}]
                set top [expr {$bottom + $w}]
                layout::contact $contact_type licon $tally \
                    [expr {$edge - 0.98}] $bottom [expr {$edge - 0.68}] $top
                foreach {type kind} {mcon mcon via1 via1} {
                    layout::contact $type $kind $tally [expr {$edge - 1.26}] $bottom [expr {$edge - 0.40}] $top
                }
                if {$up_to_m3} {
                    layout::contact via2 via2 $tally [expr {$edge - 1.20}] $bottom [expr {$edge - 0.46}] $top
                }
            }
        }
    }
}

# Generator contacts of one diode array: the unit contact and the unit ring
proc count_generator_contacts {array unit_tally ring_tally} {
    dict with array {
        set units [expr {$rows * $columns}]
        set inner [layout::cut_count licon 0 0 [expr {$l - 0.12}] [expr {$w - 0.12}]]
        layout::tally $unit_tally licon [expr {$units * $inner}]
        layout::tally $unit_tally mcon [expr {$units * [layout::cut_count mcon 0 0 [expr {$l - 0.12}] [expr {$w - 0.12}]]}]
        set ring [expr {2 * [layout::cut_count licon 0 0 [expr {$l + 0.06}] 0.17] \
                        + 2 * [layout::cut_count licon 0 0 0.17 [expr {$w + 0.06}]]}]
        layout::tally $ring_tally licon [expr {$units * $ring}]
    }
}

# Via stack from each unit contact up to the given metal
#
# The m2 and m3 islands keep the outline of the generator's m1 on the
# unit, 0.34 um inside the ring mesh, so the mesh keeps its spacing.
proc unit_stack {array top_metal tally} {
    set stack {via1 metal2 via2 metal3 via3 metal4}
    dict with array {
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                lassign [layout::unit_box $array $row $column] left bottom right top
                set island [list $left [expr {$bottom + 0.03}] $right [expr {$top - 0.03}]]
                set cut [list [expr {$left + 0.06}] [expr {$bottom + 0.09}] [expr {$right - 0.06}] [expr {$top - 0.09}]]
                foreach {via metal} $stack {
                    layout::contact $via $via $tally {*}$cut
                    layout::rect $metal {*}$island
                    if {$metal eq $top_metal} break
                }
            }
        }
    }
}

proc unit_islands {array margin} {
    set boxes {}
    dict with array {
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                lassign [layout::unit_box $array $row $column] left bottom right top
                lappend boxes [list [expr {$left - $margin}] [expr {$bottom + 0.03 - $margin}] \
                    [expr {$right + $margin}] [expr {$top - 0.03 + $margin}]]
            }
        }
    }
    return $boxes
}

proc array_top {array} {
    return [expr {[dict get $array y1] + 1.32}]
}

proc array_right {array} {
    return [expr {[dict get $array x1] + 1.32}]
}

proc place_array {array parameters} {
    set name [dict get $array name]
    set device [dict get $array model]
    layout::place $name $device [dict get $array cx] [dict get $array cy] $parameters
    lassign [layout::turned_bbox $name] bx0 by0 bx1 by1
    lassign [layout::array_outline $array 0.69] ex0 ey0 ex1 ey1
    foreach got [list $bx0 $by0 $bx1 $by1] want [list $ex0 $ey0 $ex1 $ey1] {
        if {abs($got - $want) > 0.003} {
            error "$name: generator extent [list $bx0 $by0 $bx1 $by1] differs from [list $ex0 $ey0 $ex1 $ey1]"
        }
    }
}

proc diode_parameters {entry guard_ring} {
    set parameters [dict create w [dict get $entry w] l [dict get $entry l] \
        nx [dict get $entry nx] ny [dict get $entry ny]]
    if {[string match *pd2nw* [dict get $entry model]]} {
        dict set parameters guard $guard_ring
    }
    return $parameters
}

# Height of each diode array, units only
set ring_width 0.6
set rows_of [dict create]
foreach name {pad_vdd pad_vss outer_vdd outer_vss sec_vdd sec_vss} {
    set entry [dict get $sizes $name]
    dict set rows_of $name [expr {([dict get $entry nx] - 1) * ([dict get $entry w] + $layout::diode_margin) + [dict get $entry w]}]
}

# Resistor, measured once at the origin and placed later
set resistor [dict get $sizes rseries]
set resistor_parameters [dict create w [dict get $resistor w] l [dict get $resistor l] n_guard 1]
set resistor_cell [layout::place rseries [dict get $resistor model] 0 0 $resistor_parameters]
lassign [layout::turned_bbox rseries] rx0 ry0 rx1 ry1
select cell rseries
delete
select clear
set resistor_length [expr {$rx1 - $rx0}]
set resistor_half [expr {($ry1 - $ry0) / 2.0}]

# Rows, bottom to top: vss rail, outer_vss, the tub (pad_vss, pad_vdd),
# a substrate strip, outer_vdd and the vdd rail.
set x_left [expr {max($bus + 0.5, 4.0)}]
set x_units [expr {$x_left + 1.32}]

set outer_vss [layout::diode_array outer_vss [dict get $sizes outer_vss] $x_units [expr {$bus + 1.32}]]
set outer_vss_top [array_top $outer_vss]

set tub_y0 [expr {$outer_vss_top + 0.7}]
set pwell_row_y0 [expr {$tub_y0 + 2.65}]
set pad_vss [layout::diode_array pad_vss [dict get $sizes pad_vss] $x_units $pwell_row_y0]
set pwell_row_top [expr {$pwell_row_y0 + max([dict get $rows_of pad_vss], [dict get $rows_of sec_vss]) + 1.32}]

set guard_nwell_y0 [expr {$pwell_row_top + 0.3}]
set nwell_row_y0 [expr {$guard_nwell_y0 + 1.62}]
set pad_vdd [layout::diode_array pad_vdd [dict get $sizes pad_vdd] $x_units $nwell_row_y0]
set nwell_row_height [expr {max([dict get $rows_of pad_vdd], [dict get $rows_of sec_vdd])}]
set resistor_cy [expr {$nwell_row_y0 + $nwell_row_height / 2.0}]
set nwell_row_top [expr {max($nwell_row_y0 + $nwell_row_height + 1.32, $resistor_cy + $resistor_half)}]

set resistor_x0 [expr {max([array_right $pad_vdd], [array_right $pad_vss]) + 1.5}]
set resistor_cx [expr {$resistor_x0 + $resistor_length / 2.0}]
set sec_x0 [expr {$resistor_x0 + $resistor_length + 1.5 + 1.32}]
set sec_vdd [layout::diode_array sec_vdd [dict get $sizes sec_vdd] $sec_x0 $nwell_row_y0]
set sec_vss [layout::diode_array sec_vss [dict get $sizes sec_vss] $sec_x0 $pwell_row_y0]

set tub_x0 [expr {$x_left - 1.33}]
set tub_x1 [expr {max([array_right $sec_vdd], [array_right $sec_vss]) + 0.3 + 1.03}]
set tub_y1 [expr {$nwell_row_top + 0.5}]
set guard_nwell_y1 [expr {$tub_y1 + 0.4}]

set strip_y0 [expr {$tub_y1 + 2.2}]
set strip_y1 [expr {$tub_y1 + 2.8}]

set outer_vdd [layout::diode_array outer_vdd [dict get $sizes outer_vdd] $x_units [expr {$tub_y1 + 6.1}]]
set vdd_y0 [expr {[array_top $outer_vdd] - 0.98}]
set vdd_y1 [expr {$vdd_y0 + 0.98 + $bus}]

set inner_right [expr {max($tub_x1 + 0.4, [dict get $outer_vdd x1] + 1.5, [array_right $outer_vss]) + 1.0}]
set cell_width [expr {$inner_right + $ring_width}]
set cell_height [expr {$vdd_y1 + 0.5 + $ring_width}]

# Substrate ring
proc ring_side {x0 y0 x1 y1 horizontal} {
    layout::rect {psd locali metal1} $x0 $y0 $x1 $y1
    if {$horizontal} {
        set middle [expr {($y0 + $y1) / 2.0}]
        layout::contact psc licon vss_ring [expr {$x0 + 0.12}] [expr {$middle - 0.085}] [expr {$x1 - 0.12}] [expr {$middle + 0.085}]
        layout::contact mcon mcon vss_ring [expr {$x0 + 0.06}] [expr {$middle - 0.2}] [expr {$x1 - 0.06}] [expr {$middle + 0.2}]
    } else {
        set middle [expr {($x0 + $x1) / 2.0}]
        layout::contact psc licon vss_ring [expr {$middle - 0.085}] [expr {$y0 + 0.9}] [expr {$middle + 0.085}] [expr {$y1 - 0.9}]
        layout::contact mcon mcon vss_ring [expr {$middle - 0.2}] [expr {$y0 + 0.9}] [expr {$middle + 0.2}] [expr {$y1 - 0.9}]
    }
}
ring_side 0 0 $cell_width $ring_width 1
ring_side 0 [expr {$cell_height - $ring_width}] $cell_width $cell_height 1
ring_side 0 0 $ring_width $cell_height 0
ring_side $inner_right 0 $cell_width $cell_height 0
layout::rect {psd locali metal1} 0 $strip_y0 $cell_width $strip_y1
set strip_middle [expr {($strip_y0 + $strip_y1) / 2.0}]
layout::contact psc licon vss_strip [expr {$ring_width + 0.3}] [expr {$strip_middle - 0.085}] [expr {$inner_right - 0.3}] [expr {$strip_middle + 0.085}]
layout::contact mcon mcon vss_strip [expr {$ring_width + 0.3}] [expr {$strip_middle - 0.2}] [expr {$inner_right - 0.3}] [expr {$strip_middle + 0.2}]

# Tub: deep n-well, its n-well ring and the isolated p-well
layout::rect dnwell $tub_x0 $tub_y0 $tub_x1 $tub_y1
layout::rect pwell [expr {$tub_x0 + 1.03}] [expr {$tub_y0 + 1.03}] [expr {$tub_x1 - 1.03}] $guard_nwell_y0
layout::rect nwell [expr {$tub_x0 - 0.4}] $guard_nwell_y0 [expr {$tub_x1 + 0.4}] $guard_nwell_y1
layout::rect nwell [expr {$tub_x0 - 0.4}] [expr {$tub_y0 - 0.4}] [expr {$tub_x1 + 0.4}] [expr {$tub_y0 + 1.03}]
layout::rect nwell [expr {$tub_x0 - 0.4}] [expr {$tub_y0 - 0.4}] [expr {$tub_x0 + 1.03}] $guard_nwell_y0
layout::rect nwell [expr {$tub_x1 - 1.03}] [expr {$tub_y0 - 0.4}] [expr {$tub_x1 + 0.4}] $guard_nwell_y0

proc tub_tap {x0 y0 x1 y1 horizontal} {
    layout::rect {nsd locali metal1 metal2} $x0 $y0 $x1 $y1
    if {$horizontal} {
        set middle [expr {($y0 + $y1) / 2.0}]
        layout::contact nsc licon tub_ring [expr {$x0 + 0.12}] [expr {$middle - 0.085}] [expr {$x1 - 0.12}] [expr {$middle + 0.085}]
        foreach type {mcon via1} {
            layout::contact $type $type tub_ring [expr {$x0 + 0.06}] [expr {$middle - 0.2}] [expr {$x1 - 0.06}] [expr {$middle + 0.2}]
        }
    } else {
        set middle [expr {($x0 + $x1) / 2.0}]
        layout::contact nsc licon tub_ring [expr {$middle - 0.085}] [expr {$y0 + 0.9}] [expr {$middle + 0.085}] [expr {$y1 - 0.12}]
        foreach type {mcon via1} {
            layout::contact $type $type tub_ring [expr {$middle - 0.2}] [expr {$y0 + 0.9}] [expr {$middle + 0.2}] [expr {$y1 - 0.06}]
        }
    }
}
set tap_middle [expr {$tub_y0 + 0.315}]
tub_tap [expr {$tub_x0 + 0.03}] [expr {$tap_middle - 0.3}] [expr {$tub_x1 - 0.03}] [expr {$tap_middle + 0.3}] 1
tub_tap [expr {$tub_x0 + 0.015}] [expr {$tap_middle - 0.3}] [expr {$tub_x0 + 0.615}] [expr {$guard_nwell_y0 - 0.3}] 0
tub_tap [expr {$tub_x1 - 0.615}] [expr {$tap_middle - 0.3}] [expr {$tub_x1 - 0.015}] [expr {$guard_nwell_y0 - 0.3}] 0

# Devices
foreach array [list $outer_vss $pad_vss $pad_vdd $outer_vdd $sec_vdd $sec_vss] {
    set name [dict get $array name]
    place_array $array [diode_parameters [dict get $sizes $name] 0]
}
getcell $resistor_cell 90 child 0 0 parent [layout::um $resistor_cx] [layout::um $resistor_cy]
identify rseries
select clear

# n-well of outer_vdd, widened over its tap grid
lassign [layout::array_outline $outer_vdd 1.5] ax0 ay0 ax1 ay1
layout::rect nwell $ax0 $ay0 $ax1 $ay1

# Tap grids and unit stacks
tap_grid $outer_vdd nsd nsc outer_vdd_ring
tap_grid $pad_vdd nsd nsc pad_vdd_ring 1
tap_grid $sec_vdd nsd nsc sec_vdd_ring 1
tap_grid $pad_vss psd psc pad_vss_ring 1
tap_grid $sec_vss psd psc sec_vss_ring 1
tap_grid $outer_vss psd psc outer_vss_ring
foreach array [list $outer_vdd $pad_vdd $sec_vdd $pad_vss $sec_vss $outer_vss] {
    set name [dict get $array name]
    count_generator_contacts $array ${name}_unit ${name}_ring
}

# Tub ring to the tap grids of the isolated p-well, in m1 and m2
lassign [layout::array_outline $pad_vss 1.32] px0 py0 px1 py1
layout::rect {metal1 metal2} [expr {$tub_x0 + 0.015}] $py0 $px0 [expr {$py0 + 0.98}]
layout::rect {metal1 metal2} [expr {$tub_x0 + 0.015}] [expr {$tap_middle - 0.3}] [expr {$tub_x0 + 0.615}] $py1
layout::rect {metal1 metal2} $px0 [expr {$tap_middle - 0.3}] [expr {$px0 + 0.98}] $py0
lassign [layout::array_outline $sec_vss 1.32] sx0 sy0 sx1 sy1
layout::rect {metal1 metal2} [expr {$sx1 - 0.98}] [expr {$tap_middle - 0.3}] [expr {$tub_x1 - 0.015}] [expr {$sy0 + 0.98}]

# Guard plate in m3 over every array
#
# The holes for the pad and gate stacks keep 0.4 um around each island,
# the spacing of m3 wider than 3 um.
set guard_x1 [expr {max([dict get $outer_vdd x1], [dict get $outer_vss x1], $tub_x1) + 1.32}]
set guard_y0 [expr {[dict get $outer_vss y0] + 0.03}]
set guard_y1 [expr {[dict get $outer_vdd y1] - 0.03}]
layout::rect metal3 $x_left $guard_y0 $guard_x1 $guard_y1
foreach array [list $pad_vdd $pad_vss $sec_vdd $sec_vss] {
    foreach hole [unit_islands $array 0.4] {
        layout::clear metal3 {*}$hole
    }
}

unit_stack $outer_vdd metal3 outer_vdd_unit
unit_stack $outer_vss metal3 outer_vss_unit
unit_stack $pad_vdd metal4 pad_vdd_unit
unit_stack $pad_vss metal4 pad_vss_unit
unit_stack $sec_vdd metal4 sec_vdd_unit
unit_stack $sec_vss metal4 sec_vss_unit

# Rails
#
# Vias between the rail layers go in rows rather than over the whole
# strap, which keeps the GDS and the extraction small. The gaps hold the
# port labels, because Magic moves a label that lies on a via to the via.
proc via_rows {types tally x0 y0 x1 y1} {
    for {set bottom [expr {$y0 + 0.3}]} {$bottom + 1.2 <= $y1 - 0.3} {set bottom [expr {$bottom + 4.0}]} {
        foreach type $types {
            layout::contact $type $type $tally [expr {$x0 + 0.3}] $bottom [expr {$x1 - 0.3}] [expr {$bottom + 1.2}]
        }
    }
}

proc rail {x0 y0 x1 y1 split upper_y0 tally} {
    layout::rect {metal1 metal2} $x0 $y0 $x1 $y1
    via_rows via1 $tally $x0 $upper_y0 $x1 $y1
    layout::rect {metal3 metal4} $split $upper_y0 $x1 $y1
    via_rows {via2 via3} $tally $split $upper_y0 $x1 $y1
}
set rail_split [expr {$bus + 0.5}]
rail 0 0 [expr {$inner_right + $ring_width}] $bus $rail_split 0 vss_rail
rail [expr {$ring_width + 0.5}] $vdd_y0 [expr {$inner_right - 0.5}] $vdd_y1 $rail_split [expr {$vdd_y0 + 0.98}] vdd_rail
lassign [layout::array_outline $outer_vss 1.32] dx0 dy0 dx1 dy1
layout::rect {metal1 metal2} $dx0 [expr {$bus - 0.1}] $dx1 [expr {$dy0 + 0.98}]

# Resistor ends and guard ring, found from the generator's paint
select top cell
expand
proc find_paint {layer x0 y0 x1 y1} {
    layout::to_box $x0 $y0 $x1 $y1
    select area $layer
    set found [lmap value [select bbox] {expr {$value * 0.005}}]
    select clear
    return $found
}
lassign [list [expr {$resistor_cx - $resistor_length / 2.0}] [expr {$resistor_cy - $resistor_half}] \
    [expr {$resistor_cx + $resistor_length / 2.0}] [expr {$resistor_cy + $resistor_half}]] rx0 ry0 rx1 ry1
set plus_end [find_paint metal1 $rx0 $ry0 $resistor_cx $ry1]
set minus_end [find_paint metal1 $resistor_cx $ry0 $rx1 $ry1]
foreach {end tally} [list $plus_end resistor_plus $minus_end resistor_minus] {
    lassign $end ex0 ey0 ex1 ey1
    layout::clear metal3 [expr {$ex0 - 0.4}] [expr {$ey0 - 0.4}] [expr {$ex1 + 0.4}] [expr {$ey1 + 0.4}]
    foreach {via metal} {via1 metal2 via2 metal3 via3 metal4} {
        layout::contact $via $via $tally [expr {$ex0 + 0.06}] [expr {$ey0 + 0.06}] [expr {$ex1 - 0.06}] [expr {$ey1 - 0.06}]
        layout::rect $metal $ex0 $ey0 $ex1 $ey1
    }
}

# The generator leaves the resistor's n+ ring in li alone. Tie its long
# sides up to the guard plate, so the ring is on guard by metal and not
# only through the well. Its li is all contact, so we look for nsc.
set body_x0 [expr {[lindex $plus_end 2] + 0.5}]
set body_x1 [expr {[lindex $minus_end 0] - 0.5}]
foreach {side outward} {1 1 -1 -1} {
    set probe_y [expr {$resistor_cy + $side * ($resistor_half - 0.25)}]
    lassign [find_paint nsc $body_x0 [expr {$probe_y - 0.1}] $body_x1 [expr {$probe_y + 0.1}]] - li_y0 - li_y1
    if {$outward > 0} {
        set strip [list [expr {$li_y0 - 0.06}] [expr {$li_y1 + 0.5}]]
    } else {
        set strip [list [expr {$li_y0 - 0.5}] [expr {$li_y1 + 0.06}]]
    }
    lassign $strip strip_bottom strip_top
    layout::contact mcon mcon resistor_ring [expr {$body_x0 + 0.06}] $li_y0 [expr {$body_x1 - 0.06}] $li_y1
    layout::rect {metal1 metal2} $body_x0 $strip_bottom $body_x1 $strip_top
    foreach via {via1 via2} {
        layout::contact $via $via resistor_ring [expr {$body_x0 + 0.1}] [expr {$strip_bottom + 0.08}] \
            [expr {$body_x1 - 0.1}] [expr {$strip_top - 0.08}]
    }
}

# Pad bus on the left edge and the pad plate over the pad-side arrays
layout::rect {metal3 metal4 metal5} 0 0 $bus $cell_height
via_rows {via3 via4} pad_bus 0 0 $bus $cell_height
set pad_y0 [expr {[dict get $pad_vss y0] - 1.32}]
set pad_y1 [expr {[dict get $pad_vdd y1] + 1.32}]
set pad_x1 [expr {[lindex $plus_end 2] + 0.5}]
layout::rect {metal4 metal5} $bus $pad_y0 $pad_x1 $pad_y1
layout::contact via4 via4 pad_plate [expr {$bus + 0.3}] [expr {$pad_y0 + 0.3}] [expr {$pad_x1 - 0.3}] [expr {$pad_y1 - 0.3}]

# Gate plate over the secondary diodes, and a guard strip in m4 between
# the two plates over the resistor body
set gate_x0 [expr {[lindex $minus_end 0] - 0.5}]
set gate_x1 [expr {max([array_right $sec_vdd], [array_right $sec_vss])}]
set gate_y0 [expr {[dict get $sec_vss y0] - 1.32}]
set gate_y1 [expr {[dict get $sec_vdd y1] + 1.32}]
layout::rect metal4 $gate_x0 $gate_y0 $gate_x1 $gate_y1
set shield_x0 [expr {$pad_x1 + 0.5}]
set shield_x1 [expr {$gate_x0 - 0.5}]
layout::rect metal4 $shield_x0 $ry0 $shield_x1 $ry1
layout::contact via3 via3 shield [expr {$shield_x0 + 0.06}] [expr {$ry0 + 0.06}] [expr {$shield_x1 - 0.06}] [expr {$ry1 - 0.06}]

# Ports
proc port_label {name index layer x0 y0 x1 y1} {
    set use [dict create pad signal gate signal guard signal vdd power vss ground]
    layout::to_box $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
    port use [dict get $use $name]
    port class inout
}
set pad_gap [expr {0.3 + 4.0 * ceil(($pad_y0 - 1.3) / 4.0)}]
port_label pad 1 metal4 1.0 [expr {$pad_gap + 1.4}] [expr {$bus - 1.0}] [expr {$pad_gap + 3.8}]
port_label gate 2 metal4 [dict get $sec_vdd x0] [expr {[dict get $sec_vdd y1] + 0.4}] \
    [dict get $sec_vdd x1] [expr {[dict get $sec_vdd y1] + 1.2}]
port_label guard 3 metal3 [expr {$x_left + 1.0}] $strip_y0 [expr {$x_left + 10.0}] $strip_y1
port_label vdd 4 metal1 [expr {$ring_width + 1.0}] [expr {$vdd_y0 + 2.7}] [expr {$ring_width + 10.0}] [expr {$vdd_y0 + 5.1}]
port_label vss 5 metal1 1.0 1.7 10.0 4.1

# Outputs
#
# The boundary takes in the p+ implant around the substrate ring, which
# reaches 0.125 um past the diffusion.
select top cell
property FIXED_BBOX [list -25 -25 [expr {round($cell_width * 200) + 25}] [expr {round($cell_height * 200) + 25}]]
layout::write_views input_clamp $out_dir [file join $views lef]

# Clamp path figures
#
# Cuts are counted with Magic's own cut rules from every contact rectangle
# drawn here and by the generators, so the tables match the GDS.
set cell_area [expr {($cell_width + 0.25) * ($cell_height + 0.25)}]
puts [format "input_clamp: %.2f x %.2f um with implant margins, %.0f um2" \
    [expr {$cell_width + 0.25}] [expr {$cell_height + 0.25}] $cell_area]

proc print_path {title stages} {
    set kinds {licon mcon via1 via2 via3 via4}
    puts $title
    puts [format "  %-16s %8s %8s %8s %8s %8s %8s" stage {*}$kinds]
    foreach stage $stages {
        set counts {}
        foreach kind $kinds {
            set key "$stage $kind"
            lappend counts [expr {[dict exists $layout::cuts_drawn $key] ? [dict get $layout::cuts_drawn $key] : "-"}]
        }
        puts [format "  %-16s %8s %8s %8s %8s %8s %8s" $stage {*}$counts]
    }
}
print_path "cuts on the path of a positive pulse (pad to vdd):" \
    {pad_bus pad_plate pad_vdd_unit pad_vdd_ring outer_vdd_unit outer_vdd_ring vdd_rail}
print_path "cuts on the path of a negative pulse (vss to pad):" \
    {vss_rail outer_vss_ring outer_vss_unit pad_vss_ring pad_vss_unit pad_plate pad_bus}
print_path "other cuts:" \
    {sec_vdd_unit sec_vdd_ring sec_vss_unit sec_vss_ring tub_ring resistor_plus resistor_minus resistor_ring shield vss_ring vss_strip}

puts "metal on the clamp path (um, length along the current by width):"
proc segment {name layers length width {note ""}} {
    puts [format "  %-28s %-12s %8.2f x %8.2f  %s" $name $layers $length $width $note]
}
set pad_height [expr {$pad_y1 - $pad_y0}]
segment "pad bus" m3+m4+m5 $bus $pad_height "fed along the left edge"
segment "pad plate" m4+m5 [expr {[dict get $pad_vdd x1] - $bus}] $pad_height "unit stacks take the current evenly along it"
segment "guard, pad_vdd to outer_vdd" m3 [expr {[dict get $outer_vdd cy] - [dict get $pad_vdd cy]}] \
    [expr {[dict get $pad_vdd x1] - [dict get $pad_vdd x0]}] "centre to centre"
segment "guard, pad_vss to outer_vss" m3 [expr {[dict get $pad_vss cy] - [dict get $outer_vss cy]}] \
    [expr {[dict get $pad_vss x1] - [dict get $pad_vss x0]}] "centre to centre"
foreach array [list $outer_vdd $outer_vss] {
    set strips [expr {[dict get $array columns] + 1}]
    set length [expr {([dict get $array rows] - 1) * [dict get $array pitch_y]}]
    segment "[dict get $array name] ring mesh" m1+m2 $length 0.98 "$strips strips in parallel, from the inner ring rows to the rail side"
}
segment "vdd rail" m1+m2+m3+m4 [expr {$inner_right - $ring_width - 1.0}] [expr {$vdd_y1 - $vdd_y0}] "m3 and m4 start at x = $rail_split"
segment "vss rail" m1+m2+m3+m4 $cell_width $bus "m3 and m4 start at x = $rail_split"
quit -noprompt
