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

# The wells are drawn for these devices, so another model is refused.
foreach {name model} {
    outer_vss sky130_fd_pr__diode_pw2nd_05v5
    outer_vdd sky130_fd_pr__diode_pw2nd_05v5
    pad_vss sky130_fd_pr__diode_pw2nd_05v5
    pad_vdd sky130_fd_pr__diode_pd2nw_05v5
    sec_vss sky130_fd_pr__diode_pw2nd_05v5
    sec_vdd sky130_fd_pr__diode_pd2nw_05v5
} {
    if {[dict get $sizes $name model] ne $model} {
        layout::fail "input_clamp: $name is drawn as $model, not [dict get $sizes $name model]"
    }
}

units internal
snap internal
drc off
cellname create input_clamp
load input_clamp
select top cell

# Distances (um)
set nwell_ring 1.6
set ring_gap 0.6
set ring_band [expr {$nwell_ring + $ring_gap + 0.6}]
set well_margin 0.9
set tub_ring 1.03        ;# nwell.6
set tub_overhang 0.4     ;# nwell.5
set tub_to_nwell 4.5     ;# nwell.7
set tub_margin [expr {$well_margin + $tub_ring}]
set resistor_margin 0.5
set hole_margin 0.4      ;# m3.3ab, next to the wide plate
set island_width 0.5

# Tap rows and islands of one diode array
#
# Units lie in rows along x and every tap row runs the whole width of
# the array. The guard net takes the m3 plate; the other net of the
# array climbs through m3 islands to a plate in m4. Islands stop 0.5 um
# short of each unit end, so the plate stays joined across each column
# gap.
proc tap_rows {array} {
    set middles {}
    dict with array {
        for {set k 0} {$k <= $rows} {incr k} {
            lappend middles [expr {$y0 - $layout::tap_middle + $k * $pitch_y}]
        }
    }
    return $middles
}

proc unit_boxes {array} {
    set boxes {}
    dict with array {
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                lappend boxes [layout::unit_box $array $row $column]
            }
        }
    }
    return $boxes
}

proc column_spans {array} {
    set spans {}
    dict with array {
        for {set column 0} {$column < $columns} {incr column} {
            set left [expr {$x0 + $column * $pitch_x}]
            lappend spans [list $left [expr {$left + $l}]]
        }
    }
    return $spans
}

proc island_boxes {array} {
    set boxes {}
    if {[dict get $array guard] eq "taps"} {
        set half [expr {([dict get $array w] - $::island_width) / 2.0}]
        foreach box [unit_boxes $array] {
            lassign $box left bottom right top
            set middle [expr {($bottom + $top) / 2.0}]
            lappend boxes [list [expr {$left + 0.5}] [expr {$middle - $half}] [expr {$right - 0.5}] [expr {$middle + $half}]]
        }
    } else {
        set half [expr {$::island_width / 2.0}]
        foreach middle [tap_rows $array] {
            foreach span [column_spans $array] {
                lassign $span left right
                lappend boxes [list [expr {$left + 0.5}] [expr {$middle - $half}] [expr {$right - 0.5}] [expr {$middle + $half}]]
            }
        }
    }
    return $boxes
}

proc hole_boxes {array} {
    return [lmap box [island_boxes $array] {grow $box $::hole_margin}]
}

proc grow {box margin} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]]
}

proc shrink {box along across} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 + $along}] [expr {$y0 + $across}] [expr {$x1 - $along}] [expr {$y1 - $across}]]
}

# m1 and m2 on every tap row and m2 on every unit, joined by mcon and via1
#
# The generator's m1 on a unit wider than 3 um needs 0.28 um to other
# m1, so the tap rows of such an array take narrower metal.
proc tap_half {array} {
    return [expr {[dict get $array w] - 0.06 >= 3.0 ? 0.175 : 0.3}]
}

proc tap_and_unit_straps {array} {
    set name [dict get $array name]
    set reach $layout::tap_reach
    set left [expr {[dict get $array x0] - $reach}]
    set right [expr {[dict get $array x1] + $reach}]
    set half [tap_half $array]
    foreach middle [tap_rows $array] {
        layout::rect {metal1 metal2} $left [expr {$middle - $half}] $right [expr {$middle + $half}]
        layout::contact mcon mcon ${name}_tap [expr {$left + 0.06}] [expr {$middle - 0.085}] [expr {$right - 0.06}] [expr {$middle + 0.085}]
        layout::contact via1 via1 ${name}_tap [expr {$left + 0.06}] [expr {$middle - $half + 0.045}] \
            [expr {$right - 0.06}] [expr {$middle + $half - 0.045}]
    }
    foreach box [unit_boxes $array] {
        set strap [shrink $box 0 0.03]
        layout::rect metal2 {*}$strap
        layout::contact via1 via1 ${name}_unit {*}[shrink $strap 0.06 0.06]
    }
}

# via2 from the guard side of an array into the m3 plate
proc guard_vias {array} {
    set name [dict get $array name]
    if {[dict get $array guard] eq "taps"} {
        set left [expr {[dict get $array x0] - $layout::tap_reach + 0.06}]
        set right [expr {[dict get $array x1] + $layout::tap_reach - 0.06}]
        set half [expr {min(0.16, [tap_half $array] - 0.035)}]
        foreach middle [tap_rows $array] {
            layout::contact via2 via2 ${name}_tap $left [expr {$middle - $half}] $right [expr {$middle + $half}]
        }
    } else {
        set half [expr {([dict get $array w] - 0.45) / 2.0 - 0.1}]
        foreach box [unit_boxes $array] {
            lassign $box left bottom right top
            set middle [expr {($bottom + $top) / 2.0}]
            layout::contact via2 via2 ${name}_unit [expr {$left + 0.1}] [expr {$middle - $half}] [expr {$right - 0.1}] [expr {$middle + $half}]
        }
    }
}

# m3 islands with via2 and via3 on the other side of an array
proc islands {array} {
    set name [dict get $array name]
    set on_units [expr {[dict get $array guard] eq "taps"}]
    set tally [expr {$on_units ? "${name}_unit" : "${name}_tap"}]
    foreach box [island_boxes $array] {
        layout::rect metal3 {*}$box
        set cut [shrink $box 0.06 0.09]
        if {!$on_units} {
            lassign $cut x0 y0 x1 y1
            set middle [expr {($y0 + $y1) / 2.0}]
            set half [expr {min(($y1 - $y0) / 2.0, [tap_half $array] - 0.035)}]
            layout::contact via2 via2 $tally $x0 [expr {$middle - $half}] $x1 [expr {$middle + $half}]
        } else {
            layout::contact via2 via2 $tally {*}$cut
        }
        layout::contact via3 via3 $tally {*}$cut
    }
}

# Generator cell of an array, checked against the array's geometry
proc place_array {array} {
    set name [dict get $array name]
    set model [dict get $array model]
    set parameters [dict create w [dict get $array w] l [dict get $array l] \
        nx [dict get $array rows] ny [dict get $array columns] doverlap 1]
    if {[string match *pd2nw* $model]} {
        dict set parameters guard 0
    }
    set want [layout::array_outline $array $layout::well_reach]
    set cell [layout::place $name $model $parameters {*}[lrange $want 0 1]]
    set got [layout::turned_bbox $name]
    foreach a $got b $want {
        if {abs($a - $b) > 0.003} {
            layout::fail "$name: generator extent $got differs from $want"
        }
    }
    return $cell
}

proc array_at {name x0 y0 guard} {
    set array [layout::diode_array $name [dict get $::sizes $name] $x0 $y0]
    dict set array guard $guard
    return $array
}

proc top_tap {array} {
    return [lindex [tap_rows $array] end]
}

# Tap strips and rings
#
# A strip is tap, li and m1 with a row of licon and mcon along its
# middle; a stack adds vias and metal above it up to a plate. The contact
# rows of a ring's sides stop short of each other, so that Magic cuts
# every contact rectangle on its own and the tallies hold.
proc strip_rows {box horizontal inset} {
    lassign $box x0 y0 x1 y1
    if {$horizontal} {
        set middle [expr {($y0 + $y1) / 2.0}]
        set narrow [list [expr {$x0 + $inset + 0.12}] [expr {$middle - 0.085}] [expr {$x1 - $inset - 0.12}] [expr {$middle + 0.085}]]
        set wide [list [expr {$x0 + $inset + 0.06}] [expr {$middle - 0.2}] [expr {$x1 - $inset - 0.06}] [expr {$middle + 0.2}]]
    } else {
        set middle [expr {($x0 + $x1) / 2.0}]
        set narrow [list [expr {$middle - 0.085}] [expr {$y0 + $inset + 0.12}] [expr {$middle + 0.085}] [expr {$y1 - $inset - 0.12}]]
        set wide [list [expr {$middle - 0.2}] [expr {$y0 + $inset + 0.06}] [expr {$middle + 0.2}] [expr {$y1 - $inset - 0.06}]]
    }
    return [list $narrow $wide]
}

proc tap_strip {tally tap box horizontal {inset 0}} {
    set contact [dict get {nsd nsc psd psc} $tap]
    layout::rect [list $tap locali metal1] {*}$box
    lassign [strip_rows $box $horizontal $inset] narrow wide
    layout::contact $contact licon $tally {*}$narrow
    layout::contact mcon mcon $tally {*}$wide
}

proc stack {tally box horizontal vias {inset 0}} {
    lassign [strip_rows $box $horizontal $inset] - wide
    foreach {via metal} {via1 metal2 via2 metal3 via3 metal4} {
        if {$via ni $vias} continue
        layout::rect $metal {*}$box
        layout::contact $via $via $tally {*}$wide
    }
}

proc ring_sides {box width} {
    lassign $box x0 y0 x1 y1
    return [list \
        [list $x0 $y0 $x1 [expr {$y0 + $width}]] 1 \
        [list $x0 [expr {$y1 - $width}] $x1 $y1] 1 \
        [list $x0 $y0 [expr {$x0 + $width}] $y1] 0 \
        [list [expr {$x1 - $width}] $y0 $x1 $y1] 0]
}

proc tap_ring {tally tap box width {vias {}}} {
    foreach {side horizontal} [ring_sides $box $width] {
        set inset [expr {$horizontal ? 0 : $width + 0.3}]
        tap_strip $tally $tap $side $horizontal $inset
        stack $tally $side $horizontal $vias $inset
    }
}

# Deep n-well tub: the deep n-well, its n-well ring with an n+ tap ring,
# and the isolated p-wells inside
proc tub {tally box pwells {vias {}}} {
    layout::rect dnwell {*}$box
    layout::rect nwell {*}[grow $box $::tub_overhang]
    foreach pwell $pwells {
        layout::rect pwell {*}$pwell
    }
    tap_ring $tally nsd [shrink $box 0.015 0.015] 0.6 $vias
}

# Resistor measured at the origin
#
# Each segment is one generator instance turned so that its body runs
# along x. Its ends are the two m1 pads, and its n+ ring carries li only.
set resistor [dict get $sizes rseries]
set segments [expr {[dict exists $resistor segments] ? [dict get $resistor segments] : 1}]
if {![string is integer -strict $segments] || $segments < 1} {
    layout::fail "input_clamp: rseries needs a whole number of segments, not $segments"
}
set resistor_parameters [dict create w [dict get $resistor w] l [dict get $resistor l] n_guard 1]
set resistor_cell [layout::place rseries [dict get $resistor model] $resistor_parameters 0 0]
lassign [layout::turned_bbox rseries] - - segment_width segment_height

proc find_paint {layer x0 y0 x1 y1} {
    layout::to_box $x0 $y0 $x1 $y1
    select area $layer
    set found [lmap value [select bbox] {expr {$value * 0.005}}]
    select clear
    lassign $found fx0 fy0 fx1 fy1
    if {[llength $found] != 4 || $fx1 <= $fx0 || $fy1 <= $fy0} {
        layout::fail "no $layer found in [list $x0 $y0 $x1 $y1]"
    }
    return $found
}
select top cell
expand
set half_width [expr {$segment_width / 2.0}]
set left_end [find_paint metal1 0 0 $half_width $segment_height]
set right_end [find_paint metal1 $half_width 0 $segment_width $segment_height]
set body_x0 [expr {[lindex $left_end 2] + 0.6}]
set body_x1 [expr {[lindex $right_end 0] - 0.6}]
set ring_li {}
foreach probe_y [list 0.3 [expr {$segment_height - 0.3}]] {
    lassign [find_paint nsc $body_x0 [expr {$probe_y - 0.25}] $body_x1 [expr {$probe_y + 0.25}]] - li_y0 - li_y1
    lappend ring_li [list $li_y0 $li_y1]
}
select cell rseries
delete
select clear

# Floorplan
#
# Left to right: the n-well ring and the substrate ring under the pad
# bus, then the arrays. Bottom to top: outer_vss in the substrate under
# the vss plate; a row of the resistor and the secondary diodes; pad_vdd;
# pad_vss and outer_vdd in one tub under the vdd plate. The guard n-well
# holds pad_vdd and reaches down from it over sec_vdd and over the
# resistor, on the substrate; sec_vss has a tub of its own below sec_vdd.
# Both rings go round the whole cell.
set x_plate [expr {$bus + 0.5}]
set x_units [expr {max($x_plate + 2.5, $nwell_ring + $tub_to_nwell + $tub_ring + $well_margin)}]

set outer_vss [array_at outer_vss $x_units [expr {$ring_band + 1.5}] units]
set vss_top [expr {max($bus, [top_tap $outer_vss] + 0.5)}]
set row_y0 [expr {max([dict get $outer_vss y1] + 1.5, $vss_top + 0.5)}]

# The meander runs down from its pad end at the top left and ends on the
# left after an even count of segments. The secondary diodes stand in a
# column at the edge of the row on the side of that end, so that the tub
# of sec_vss lies next to the n-well ring.
set gate_left [expr {$segments % 2 == 0}]
set column_width 0.0
foreach name {sec_vss sec_vdd} {
    set entry [dict get $sizes $name]
    set column_width [expr {max($column_width, ([dict get $entry ny] - 1) * ([dict get $entry l] + $layout::diode_margin) + [dict get $entry l])}]
}
set column_gap [expr {$tub_margin + $tub_to_nwell + $resistor_margin}]
set row_x1 [expr {$x_units + $column_width + $column_gap + $segment_width}]
foreach name {outer_vss pad_vss pad_vdd outer_vdd} {
    set row_x1 [expr {max($row_x1, [dict get [array_at $name $x_units 0 units] x1])}]
}
if {$gate_left} {
    set column_x0 $x_units
    set resistor_x0 [expr {$column_x0 + $column_width + $column_gap}]
} else {
    set column_x0 [expr {$row_x1 - $column_width}]
    set resistor_x0 [expr {$column_x0 - $column_gap - $segment_width}]
}
set column_x1 [expr {$column_x0 + $column_width}]
set resistor_x1 [expr {$resistor_x0 + $segment_width}]
set sec_vss [array_at sec_vss $column_x0 [expr {$row_y0 + $tub_margin}] taps]
set sec_tub_box [grow [layout::array_outline $sec_vss 0] $tub_margin]
set sec_vdd [array_at sec_vdd $column_x0 [expr {[lindex $sec_tub_box 3] + $tub_to_nwell + $well_margin}] taps]
set sec_top [dict get $sec_vdd y1]

set row_y1 [expr {max($sec_top + 0.81, $row_y0 + $resistor_margin + $segments * $segment_height)}]
set resistor_y1 $row_y1
set resistor_y0 [expr {$resistor_y1 - $segments * $segment_height}]

set pad_y0 [expr {$row_y1 + 0.5}]
set pad_vdd [array_at pad_vdd $x_units [expr {$pad_y0 + 0.81}] taps]
set nwell_y1 [expr {[dict get $pad_vdd y1] + $well_margin}]
set pad_vss [array_at pad_vss $x_units [expr {$nwell_y1 + $tub_to_nwell + $tub_margin}] taps]
set pad_y1 [expr {[dict get $pad_vss y1] + 0.81}]
set outer_vdd [array_at outer_vdd $x_units [expr {[dict get $pad_vss y1] + 2 * $well_margin}] taps]
set vdd_y0 [expr {[dict get $outer_vdd y0] - 0.5}]

# Guard n-well with its two legs, and the tubs at vdd
set guard_nwell [list [grow [layout::array_outline $pad_vdd 0] $well_margin] \
    [list [expr {$column_x0 - $well_margin}] [expr {[dict get $sec_vdd y0] - $well_margin}] \
        [expr {$column_x1 + $well_margin}] $nwell_y1] \
    [list [expr {$resistor_x0 - $resistor_margin}] [expr {$resistor_y0 - $resistor_margin}] \
        [expr {$resistor_x1 + $resistor_margin}] $nwell_y1]]
set sec_pwell [grow [layout::array_outline $sec_vss 0] $well_margin]
lassign [layout::array_outline $pad_vss 0] px0 py0 px1 -
lassign [layout::array_outline $outer_vdd 0] ox0 - ox1 oy1
set vdd_pwell [grow [list [expr {min($px0, $ox0)}] $py0 [expr {max($px1, $ox1)}] $oy1] $well_margin]
set vdd_tub_box [grow $vdd_pwell $tub_ring]

set tubs_x1 [expr {max([lindex $sec_tub_box 2], [lindex $vdd_tub_box 2])}]
set nwell_x1 [expr {max([lindex [lindex $guard_nwell 0] 2], $column_x1 + $well_margin, $resistor_x1 + $resistor_margin)}]
set cell_width [expr {max($tubs_x1 + $tub_to_nwell + $nwell_ring, $nwell_x1 + 1.2 + $ring_band, \
    [dict get $outer_vss x1] + $layout::tap_reach + 1.2 + $ring_band)}]
set cell_height [expr {max([lindex $vdd_tub_box 3] + $tub_to_nwell + $nwell_ring, $vdd_y0 + $bus)}]

# Rings round the cell: n-well at vdd outside, substrate taps at vss inside
set cell_box [list 0 0 $cell_width $cell_height]
layout::rect nwell 0 0 $cell_width $nwell_ring
layout::rect nwell 0 [expr {$cell_height - $nwell_ring}] $cell_width $cell_height
layout::rect nwell 0 0 $nwell_ring $cell_height
layout::rect nwell [expr {$cell_width - $nwell_ring}] 0 $cell_width $cell_height
set tap_inset [expr {($nwell_ring - 0.6) / 2.0}]
tap_ring vdd_ring nsd [shrink $cell_box $tap_inset $tap_inset] 0.6
set substrate_inset [expr {$nwell_ring + $ring_gap}]
tap_ring vss_ring psd [shrink $cell_box $substrate_inset $substrate_inset] 0.6

# The rings climb to the rails only right of the pad bus.
set stack_x1 [expr {$cell_width - $substrate_inset - 0.9}]
stack vdd_ring [list $x_plate [expr {$cell_height - $tap_inset - 0.6}] $stack_x1 [expr {$cell_height - $tap_inset}]] 1 {via1 via2 via3}
stack vss_ring [list $x_plate $substrate_inset $stack_x1 [expr {$substrate_inset + 0.6}]] 1 {via1 via2 via3}

# Substrate strip between the guard n-well and the vdd tub, joined to
# the substrate ring
set strip_middle [expr {$nwell_y1 + $tub_to_nwell / 2.0}]
set strip_box [list $substrate_inset [expr {$strip_middle - 0.3}] [expr {$cell_width - $substrate_inset}] [expr {$strip_middle + 0.3}]]
tap_strip vss_strip psd $strip_box 1 1.2

# Guard n-well and the two tubs at vdd
foreach box $guard_nwell {
    layout::rect nwell {*}$box
}
tub sec_vss_tub_ring $sec_tub_box [list $sec_pwell]
tub vdd_tub_ring $vdd_tub_box [list $vdd_pwell]
lassign [shrink $vdd_tub_box 0.015 0.015] tx0 - tx1 ty1
stack vdd_tub_ring [list $tx0 [expr {$ty1 - 0.6}] $tx1 $ty1] 1 {via1 via2 via3} 0.9

# The tub of sec_vss reaches vdd through an m2 strap to the side of the
# n-well ring next to it, across the substrate ring.
lassign $sec_tub_box tx0 ty0 tx1 ty1
set middle [expr {($ty0 + $ty1) / 2.0}]
if {$gate_left} {
    set ring_side [list $tap_inset [expr {$tap_inset + 0.6}]]
    set tub_side [list [expr {$tx0 + 0.015}] [expr {$tx0 + 0.615}]]
} else {
    set ring_side [list [expr {$cell_width - $tap_inset - 0.6}] [expr {$cell_width - $tap_inset}]]
    set tub_side [list [expr {$tx1 - 0.615}] [expr {$tx1 - 0.015}]]
}
set strap_x0 [expr {min([lindex $ring_side 0], [lindex $tub_side 0])}]
set strap_x1 [expr {max([lindex $ring_side 1], [lindex $tub_side 1])}]
layout::rect metal2 $strap_x0 [expr {$middle - 0.5}] $strap_x1 [expr {$middle + 0.5}]
foreach side [list $ring_side $tub_side] {
    lassign $side sx0 sx1
    layout::contact via1 via1 sec_vss_tub_ring [expr {$sx0 + 0.06}] [expr {$middle - 0.4}] [expr {$sx1 - 0.06}] [expr {$middle + 0.4}]
}

# Diode arrays
set arrays [list $outer_vss $pad_vss $pad_vdd $sec_vss $sec_vdd $outer_vdd]
set array_cells [dict create]
foreach array $arrays {
    dict set array_cells [dict get $array name] [place_array $array]
    tap_and_unit_straps $array
}

# Resistor segments in series
#
# Neighbouring rings are tied in m1 and m2 along the bodies and to the
# guard plate; the links from one segment to the next are m1 across the
# two rings, which carry li only there. Segments are counted from the
# bottom; the first in series, at the pad end, is the top one.
for {set index 0} {$index < $segments} {incr index} {
    layout::put $resistor_cell rseries_[expr {$segments - $index}] $resistor_x0 [expr {$resistor_y0 + $index * $segment_height}]
}
proc segment_box {box index} {
    lassign $box x0 y0 x1 y1
    set dy [expr {$::resistor_y0 + $index * $::segment_height}]
    return [list [expr {$x0 + $::resistor_x0}] [expr {$y0 + $dy}] [expr {$x1 + $::resistor_x0}] [expr {$y1 + $dy}]]
}
for {set index 0} {$index < $segments} {incr index} {
    foreach li $ring_li {
        lassign $li y0 y1
        set strip [segment_box [list $body_x0 [expr {$y0 - 0.2}] $body_x1 [expr {$y1 + 0.2}]] $index]
        layout::rect {metal1 metal2} {*}$strip
        lassign [segment_box [list $body_x0 $y0 $body_x1 $y1] $index] sx0 sy0 sx1 sy1
        layout::contact mcon mcon resistor_ring [expr {$sx0 + 0.06}] $sy0 [expr {$sx1 - 0.06}] $sy1
    }
}
for {set index 0} {$index <= $segments} {incr index} {
    if {$index == 0} {
        lassign [lindex $ring_li 0] y0 y1
        set middle [expr {$resistor_y0 + ($y0 + $y1) / 2.0}]
    } elseif {$index == $segments} {
        lassign [lindex $ring_li 1] y0 y1
        set middle [expr {$resistor_y0 + ($index - 1) * $segment_height + ($y0 + $y1) / 2.0}]
    } else {
        set middle [expr {$resistor_y0 + $index * $segment_height}]
    }
    set edge [list [expr {$resistor_x0 + $body_x0}] [expr {$middle - 0.3}] [expr {$resistor_x0 + $body_x1}] [expr {$middle + 0.3}]]
    stack resistor_ring $edge 1 {via1 via2} 0.04
}
for {set index 1} {$index < $segments} {incr index} {
    set end [expr {($segments - $index) % 2 ? $right_end : $left_end}]
    lassign [segment_box $end [expr {$index - 1}]] ex0 ey0 ex1 -
    lassign [segment_box $end $index] - - - ey1
    layout::rect metal1 $ex0 $ey0 $ex1 $ey1
}
set pad_end [segment_box $left_end [expr {$segments - 1}]]
set gate_end [segment_box [expr {$gate_left ? $left_end : $right_end}] 0]

# Guard plate in m3 over every array and the resistor, with a hole
# round each island of another net
set plate_y0 [expr {[dict get $outer_vss y0] + 0.225}]
set plate_y1 [expr {[top_tap $outer_vdd] + 0.275}]
set plate_x1 [expr {max($tubs_x1, $nwell_x1) + 0.3}]
layout::rect metal3 $x_plate $plate_y0 $plate_x1 $plate_y1
foreach array $arrays {
    foreach hole [hole_boxes $array] {
        layout::clear metal3 {*}$hole
    }
}
foreach end [list $pad_end $gate_end] {
    layout::clear metal3 {*}[grow $end $hole_margin]
}
foreach array $arrays {
    islands $array
    guard_vias $array
}
foreach {end tally} [list $pad_end resistor_pad $gate_end resistor_gate] {
    foreach {via metal} {via1 metal2 via2 metal3 via3 metal4} {
        layout::rect $metal {*}$end
        layout::contact $via $via $tally {*}[shrink $end 0.06 0.06]
    }
}

# Plates in m4 and m5
#
# The vss and vdd plates are the rails, at least the bus width high. The
# pad plate joins the pad bus and reaches down to the resistor's first
# end; the gate plate over the secondary diodes reaches across to its
# last. A guard plate in m4 covers the resistor bodies between the two.
layout::rect metal4 $x_plate 0 $cell_width $vss_top
layout::rect metal4 $x_plate $vdd_y0 $cell_width $cell_height

layout::rect {metal3 metal4 metal5} 0 0 $bus $cell_height
proc via_rows {types tally x0 y0 x1 y1} {
    for {set bottom [expr {$y0 + 0.3}]} {$bottom + 1.2 <= $y1 - 0.3} {set bottom [expr {$bottom + 4.0}]} {
        foreach type $types {
            layout::contact $type $type $tally [expr {$x0 + 0.3}] $bottom [expr {$x1 - 0.3}] [expr {$bottom + 1.2}]
        }
    }
}
via_rows {via3 via4} pad_bus 0 0 $bus $cell_height

set pad_x1 [expr {max([dict get $pad_vss x1] + 0.81, [dict get $pad_vdd x1] + 0.81, [lindex $pad_end 2] + 0.1)}]
layout::rect {metal4 metal5} $bus $pad_y0 $pad_x1 $pad_y1
layout::contact via4 via4 pad_plate [expr {$bus + 0.3}] [expr {$pad_y0 + 0.3}] [expr {$pad_x1 - 0.3}] [expr {$pad_y1 - 0.3}]
lassign [grow $pad_end 0.1] ex0 ey0 ex1 -
layout::rect metal4 $ex0 $ey0 $ex1 [expr {$pad_y0 + 0.1}]

set gate_y0 [expr {[dict get $sec_vss y0] - 0.81}]
set gate_y1 [expr {$sec_top + 0.81}]
set gate_x0 [expr {$column_x0 - 0.81}]
set gate_x1 [expr {$column_x1 + 0.81}]
layout::rect metal4 $gate_x0 $gate_y0 $gate_x1 $gate_y1
lassign [grow $gate_end 0.1] gx0 gy0 gx1 gy1
if {$gate_left} {
    layout::rect metal4 [expr {$gate_x1 - 0.1}] $gy0 $gx1 $gy1
} else {
    layout::rect metal4 $gx0 $gy0 [expr {$gate_x0 + 0.1}] $gy1
}

set shield [list [expr {$resistor_x0 + [lindex $left_end 2] + 0.6}] $resistor_y0 \
    [expr {$resistor_x0 + [lindex $right_end 0] - 0.6}] $resistor_y1]
layout::rect metal4 {*}$shield
layout::contact via3 via3 shield {*}[shrink $shield 0.06 0.06]

# Ports
proc port_label {name index layer box} {
    set use [dict create pad signal gate signal guard signal vdd power vss ground]
    layout::to_box {*}$box
    label $name c $layer
    port make $index
    port use [dict get $use $name]
    port class inout
}
port_label pad 1 metal4 [list 1.0 1.8 [expr {$bus - 1.0}] 4.0]
port_label gate 2 metal4 [list $column_x0 [expr {$sec_top + 0.25}] $column_x1 [expr {$sec_top + 0.7}]]
port_label guard 3 metal3 [list [expr {$x_plate + 1.0}] [expr {$nwell_y1 + 1.5}] [expr {$x_plate + 10.0}] [expr {$nwell_y1 + 2.5}]]
set vdd_label_y [expr {[lindex $vdd_tub_box 3] + 1.0}]
port_label vdd 4 metal4 [list [expr {$x_plate + 1.0}] $vdd_label_y [expr {$x_plate + 10.0}] [expr {$vdd_label_y + 1.0}]]
port_label vss 5 metal4 [list [expr {$x_plate + 1.0}] 0.3 [expr {$x_plate + 10.0}] 1.3]

# Area and perimeter of a union of boxes, over the grid of their edges
proc union_figures {boxes} {
    set boxes [lmap box $boxes {lmap value $box {layout::grid $value}}]
    set xs {}
    set ys {}
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set covered [dict create]
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set x [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
            set y [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            foreach box $boxes {
                lassign $box x0 y0 x1 y1
                if {$x > $x0 && $x < $x1 && $y > $y0 && $y < $y1} {
                    dict set covered $i,$j 1
                    break
                }
            }
        }
    }
    set area 0.0
    set perimeter 0.0
    foreach cell [dict keys $covered] {
        lassign [split $cell ,] i j
        set dx [expr {[lindex $xs $i+1] - [lindex $xs $i]}]
        set dy [expr {[lindex $ys $j+1] - [lindex $ys $j]}]
        set area [expr {$area + $dx * $dy}]
        foreach {di dj side} [list -1 0 $dy 1 0 $dy 0 -1 $dx 0 1 $dx] {
            if {![dict exists $covered [expr {$i + $di}],[expr {$j + $dj}]]} {
                set perimeter [expr {$perimeter + $side}]
            }
        }
    }
    return [list $area $perimeter]
}

# The sizing step sums the parasitic junctions of these wells over its own
# outlines; `ladis.tcl wells` holds the drawn figures to them after layout.
proc well_line {channel name layer boxes} {
    lassign [union_figures $boxes] area perimeter
    set line [format "well %s %s area %.2f perim %.2f" $name $layer $area $perimeter]
    puts $line
    puts $channel $line
}
set wells_file [open [file join $out_dir input_clamp.wells] w]
well_line $wells_file guard_pwell pwell [list $vdd_pwell $sec_pwell]
well_line $wells_file guard_nwell nwell $guard_nwell
well_line $wells_file vdd_tub dnwell [list $vdd_tub_box $sec_tub_box]
close $wells_file

# Outputs
select top cell
property FIXED_BBOX [list 0 0 [expr {round($cell_width * 200)}] [expr {round($cell_height * 200)}]]
layout::write_views input_clamp $out_dir [file join $views lef]

# Cuts of the generator cells, read back from the GDS
#
# A unit's contacts follow from its size, and the tap rows hold what the
# GDS has beyond them. Our own contact rectangles must not merge with
# one another, or Magic would cut them differently from the tallies; the
# count of the top cell checks that.
set gds_path [file join $out_dir input_clamp.gds]
set cuts_written [layout::gds_cuts $gds_path]
proc written {structure kind} {
    set key "$structure $kind"
    return [expr {[dict exists $::cuts_written $key] ? [dict get $::cuts_written $key] : 0}]
}
foreach kind {licon mcon via1 via2 via3 via4} {
    set counted 0
    dict for {key count} $layout::cuts_drawn {
        if {[lindex $key 1] eq $kind} {
            incr counted $count
        }
    }
    set found [written input_clamp $kind]
    if {$counted != $found} {
        file delete $gds_path
        layout::fail "input_clamp: $found $kind cuts in the top cell, $counted in the tallies"
    }
}
foreach array $arrays {
    set name [dict get $array name]
    set cell [dict get $array_cells $name]
    set units [expr {[dict get $array rows] * [dict get $array columns]}]
    set inner [expr {$units * [layout::cut_count licon 0 0 [expr {[dict get $array l] - 0.12}] [expr {[dict get $array w] - 0.12}]]}]
    layout::tally ${name}_unit licon $inner
    layout::tally ${name}_unit mcon [written $cell mcon]
    layout::tally ${name}_tap licon [expr {[written $cell licon] - $inner}]
}

# Cell and well figures
#
# Each well region at the guard, and the tubs at vdd round its p-wells,
# as drawn on the 5 nm grid. The guard n-well faces the substrate and the
# guard p-wells their tubs.
puts [format "input_clamp: %.2f x %.2f um, %.0f um2" $cell_width $cell_height [expr {$cell_width * $cell_height}]]


# Clamp path figures
proc print_path {title stages} {
    set kinds {licon mcon via1 via2 via3 via4}
    puts $title
    puts [format "  %-20s %8s %8s %8s %8s %8s %8s" stage {*}$kinds]
    foreach stage $stages {
        set counts {}
        foreach kind $kinds {
            set key "$stage $kind"
            lappend counts [expr {[dict exists $layout::cuts_drawn $key] ? [dict get $layout::cuts_drawn $key] : "-"}]
        }
        puts [format "  %-20s %8s %8s %8s %8s %8s %8s" $stage {*}$counts]
    }
}
print_path "cuts on the path of a positive pulse (pad to vdd):" \
    {pad_bus pad_plate pad_vdd_unit pad_vdd_tap outer_vdd_tap outer_vdd_unit}
print_path "cuts on the path of a negative pulse (vss to pad):" \
    {outer_vss_tap outer_vss_unit pad_vss_tap pad_vss_unit pad_plate pad_bus}
print_path "other cuts:" \
    {sec_vdd_unit sec_vdd_tap sec_vss_unit sec_vss_tap sec_vss_tub_ring vdd_tub_ring \
     resistor_pad resistor_gate resistor_ring shield vss_ring vss_strip vdd_ring}

puts "metal on the clamp path (um, length along the current by width):"
proc segment {name layers length width {note ""}} {
    puts [format "  %-30s %-12s %8.2f x %8.2f  %s" $name $layers $length $width $note]
}
set pad_height [expr {$pad_y1 - $pad_y0}]
segment "pad bus" m3+m4+m5 $bus $pad_height "fed along the left edge"
segment "pad plate" m4+m5 [expr {$pad_x1 - $bus}] $pad_height "unit islands take the current evenly along it"
segment "guard, pad_vdd to outer_vdd" m3 [expr {[dict get $outer_vdd cy] - [dict get $pad_vdd cy]}] \
    [expr {$plate_x1 - $x_plate}] "centre to centre"
segment "guard, outer_vss to pad_vss" m3 [expr {[dict get $pad_vss cy] - [dict get $outer_vss cy]}] \
    [expr {$plate_x1 - $x_plate}] "centre to centre"
foreach array $arrays {
    set strips [expr {[dict get $array rows] + 1}]
    set length [expr {[dict get $array x1] - [dict get $array x0] + 2 * $layout::tap_reach}]
    segment "[dict get $array name] tap rows" m1+m2 $length [expr {2 * [tap_half $array]}] "$strips rows, each with via2 to its plate"
}
segment "vss plate" m4 [expr {$cell_width - $x_plate}] $vss_top "over outer_vss"
segment "vdd plate" m4 [expr {$cell_width - $x_plate}] [expr {$cell_height - $vdd_y0}] "over outer_vdd"
quit -noprompt
