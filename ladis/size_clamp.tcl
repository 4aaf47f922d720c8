# Pad protection sizing of the guarded input (input_clamp)

namespace eval ::ladis::size_clamp {
    # Design rules of the clamp. The gate limits are the 5 V devices' rating and
    # the same numbers as the locked clamp rows. The pulse ratings are our own
    # choice for pulses up to pulse_max and are kept apart from the spec.
    # Units of width w and length unit_l share their tap rows, so the drawn
    # pitch across them is w + tap_row and along them unit_l + tap_row.
    # array_margin is the tap ring and well edge around an array, tub_margin
    # the deep n-well and its n-well ring around an isolated p-well.
    # standby_limit keeps the electrode within 0.1 mV of its 100 MOhm source
    # before en rises. standby_gate_tub is the deep n-well of
    # layout/standby_gate.tcl, on the guard.
    variable rules {
        gate_max            5.5
        gate_min            -2.0
        gate_margin         0.1
        rail_tolerance      0.3
        pulse_max           1e-6
        diode_rating        0.25e-3
        metal_rating        25e-3
        bus_width_min       10.0
        bus_width_max       60.0
        plane_sheet         0.0342
        feed_length         20.0
        unit_widths         {1.0 1.5 2.0 3.0 5.0}
        unit_l              40.0
        tap_row             0.85
        array_margin        1.5
        tub_margin          3.0
        unit_columns        4
        secondary_w         5.0
        secondary_l         10.0
        secondary_units     16
        secondary_currents  {10e-6 20e-6 50e-6 100e-6}
        units_max           400
        contact_pitch       0.34
        contact_size        0.17
        contact_enclosure   0.06
        licon_p             585.0
        licon_n             185.0
        sheet_nwell         950.0
        sheet_pwell         4400.0
        resistor_w          2.85
        resistor_model      sky130_fd_pr__res_high_po_2p85
        resistor_segment_max 100.0
        resistor_end        2.0
        resistor_ring       1.5
        standby_limit       1e-12
        standby_gate_tub    {area 83.64 perim 37.1}
        grid                0.01
        processes           {tt ss ff}
        resistor_corners    {tt ll hh}
        temperatures        {0 27 85}
    }

    # diodes of the cell: kit model, nets, the well they sit in and the
    # sheet resistance of the well between junction and taps
    variable diodes {
        pad_vdd   {model diode_pd2nw_05v5 anode pad   cathode guard well guard_nwell sheet sheet_nwell}
        pad_vss   {model diode_pw2nd_05v5 anode guard cathode pad   well guard_pwell sheet sheet_pwell}
        outer_vdd {model diode_pw2nd_05v5 anode guard cathode vdd   well guard_pwell sheet sheet_pwell}
        outer_vss {model diode_pw2nd_05v5 anode vss   cathode guard well substrate sheet sheet_pwell}
        sec_vdd   {model diode_pd2nw_05v5 anode gate  cathode guard well guard_nwell sheet sheet_nwell}
        sec_vss   {model diode_pw2nd_05v5 anode guard cathode gate  well guard_pwell sheet sheet_pwell}
    }
}

proc ::ladis::size_clamp::rule {name} {
    variable rules
    return [dict get $rules $name]
}

proc ::ladis::size_clamp::refuse {equation message} {
    return -code error -errorcode [list LADIS SIZE $equation] "equation $equation: $message"
}

proc ::ladis::size_clamp::round_up {value} {
    set grid [rule grid]
    return [expr {ceil($value/$grid - 1e-9)*$grid}]
}

proc ::ladis::size_clamp::sheet {name} {
    variable diodes
    return [rule [dict get $diodes $name sheet]]
}

proc ::ladis::size_clamp::model {name} {
    variable diodes
    return [dict get $diodes $name model]
}

# Contacts of one unit: the diffusion filled at the contact pitch, and the
# generator's tap ring.

proc ::ladis::size_clamp::contact_count {length} {
    set usable [expr {$length - 2*[rule contact_enclosure] - [rule contact_size]}]
    if {$usable < 0} {return 0}
    return [expr {int(floor($usable/[rule contact_pitch])) + 1}]
}

# Tap contacts of a whole array, whose units share their tap rows: a row
# above and below every unit along its length and a row at each end
proc ::ladis::size_clamp::array_taps {units w l} {
    lassign [shape $units] rows columns
    return [expr {($rows + 1)*$columns*[tap_row_count $l] + ($columns + 1)*$rows*[tap_row_count $w]}]
}

# Magic cuts each side of a tap ring as a row 0.07 um longer than the side
proc ::ladis::size_clamp::tap_row_count {side} {
    return [expr {int(floor(($side + 0.07 + [rule contact_size])/[rule contact_pitch] + 1e-9))}]
}

proc ::ladis::size_clamp::unit_contacts {w l} {
    set inner [expr {[contact_count $w]*[contact_count $l]}]
    set ring [expr {2*([tap_row_count $w] + [tap_row_count $l])}]
    return [list $inner $ring]
}

# Lateral well resistance of N units from the junction to the tap rows on
# both long sides, with the current injected evenly along the junction
proc ::ladis::size_clamp::well_resistance {sheet w l units} {
    return [expr {$sheet*$w/(12.0*$l)/$units}]
}

# geometry of N units

proc ::ladis::size_clamp::geometry {units w l} {
    set area [expr {$units*$w*$l}]
    set perim [expr {$units*2.0*($w + $l)}]
    return [list $area $perim]
}

# rows and columns of an array, in whole rows
proc ::ladis::size_clamp::shape {units} {
    set columns [expr {min($units, [rule unit_columns])}]
    return [list [expr {int(ceil(double($units)/$columns))}] $columns]
}

proc ::ladis::size_clamp::whole_rows {units} {
    set columns [rule unit_columns]
    return [expr {$columns*int(ceil(double($units)/$columns - 1e-9))}]
}

# drawn extent of an array with its tap ring, width along the units
proc ::ladis::size_clamp::extent {units w l} {
    lassign [shape $units] rows columns
    set tap [rule tap_row]
    set margin [rule array_margin]
    return [list [expr {$columns*($l + $tap) + $tap + 2*$margin}] [expr {$rows*($w + $tap) + $tap + 2*$margin}]]
}

proc ::ladis::size_clamp::outline {width height {grow 0.0}} {
    set width [expr {$width + 2*$grow}]
    set height [expr {$height + 2*$grow}]
    return [dict create area [expr {$width*$height}] perim [expr {2.0*($width + $height)}]]
}

# Drawn clamp path resistance of N units. The inner contacts land on the
# unit's own diffusion and the tap rows on the well's tap of the other kind
# (p+ inside and n+ taps for diode_pd2nw_05v5, the reverse for
# diode_pw2nd_05v5). The array is covered by a met2 and met3 plane
# tapped evenly along its length, which gives a third of its end-to-end
# resistance, and a feed strap of the bus width joins it to the pad or rail.
# The well term runs from each junction to its tap rows.
proc ::ladis::size_clamp::path_resistance {name units w bus_width} {
    set l [rule unit_l]
    lassign [unit_contacts $w $l] inner
    set taps [array_taps $units $w $l]
    if {[string match *pd2nw* [model $name]]} {
        set contacts [expr {[rule licon_p]/($inner*$units) + [rule licon_n]/$taps}]
    } else {
        set contacts [expr {[rule licon_n]/($inner*$units) + [rule licon_p]/$taps}]
    }
    lassign [shape $units] rows columns
    set length [expr {$rows*($w + [rule tap_row])}]
    set width [expr {$columns*($l + [rule tap_row])}]
    set plane [expr {[rule plane_sheet]*$length/(3.0*$width)}]
    set feed [expr {[rule plane_sheet]*[rule feed_length]/$bus_width}]
    set well [well_resistance [sheet $name] $w $l $units]
    return [dict create contacts $contacts plane $plane feed $feed well $well \
        total [expr {$contacts + $plane + $feed + $well}] length $length]
}

# worst forward drop over the grid

proc ::ladis::size_clamp::vf_worst {model current area perim} {
    variable temperatures
    set worst -1e9
    foreach process [rule processes] {
        foreach temp $temperatures {
            set v [::ladis::tables::vf $model $process $temp $current $area $perim]
            if {$v > $worst} {set worst $v}
        }
    }
    return $worst
}

# guard and pad magnitudes under the clamp current, one polarity

proc ::ladis::size_clamp::stack {polarity current rail outer_units pad_units w bus_width} {
    if {$polarity eq "positive"} {
        set outer outer_vdd; set pad pad_vdd; set base [expr {$rail + [rule rail_tolerance]}]
    } else {
        set outer outer_vss; set pad pad_vss; set base 0.0
    }
    set l [rule unit_l]
    lassign [geometry $outer_units $w $l] outer_area outer_perim
    lassign [geometry $pad_units $w $l] pad_area pad_perim
    set outer_path [path_resistance $outer $outer_units $w $bus_width]
    set pad_path [path_resistance $pad $pad_units $w $bus_width]
    set outer_drop [expr {[vf_worst [model $outer] $current $outer_area $outer_perim] \
        + $current*[dict get $outer_path total]}]
    set pad_drop [expr {[vf_worst [model $pad] $current $pad_area $pad_perim] \
        + $current*[dict get $pad_path total]}]
    set guard [expr {$base + $outer_drop}]
    return [dict create guard $guard pad [expr {$guard + $pad_drop}] \
        outer_drop $outer_drop pad_drop $pad_drop outer_path $outer_path pad_path $pad_path]
}

proc ::ladis::size_clamp::secondary_drop {polarity current} {
    set name [expr {$polarity eq "positive" ? "sec_vdd" : "sec_vss"}]
    lassign [geometry [rule secondary_units] [rule secondary_w] [rule secondary_l]] area perim
    return [vf_worst [model $name] $current $area $perim]
}

# Headroom from guard to gate limit, one polarity. The negative side takes the
# supply tolerance as a ground shift, so both sides keep the same margin.
proc ::ladis::size_clamp::headroom {polarity guard} {
    if {$polarity eq "positive"} {
        return [expr {[rule gate_max] - [rule gate_margin] - $guard}]
    }
    return [expr {-[rule gate_min] - [rule gate_margin] - [rule rail_tolerance] - $guard}]
}

# Least outer count of one gate row, from the pad-side count up. Returns
# the count with its state, or the best headroom found.
proc ::ladis::size_clamp::outer_count {polarity current rail pad_units w bus_width need} {
    set best {}
    for {set units $pad_units} {$units <= [rule units_max]} {incr units} {
        set state [stack $polarity $current $rail $units $pad_units $w $bus_width]
        set room [headroom $polarity [dict get $state guard]]
        if {$best eq "" || $room > [lindex $best 1]} {set best [list $units $room]}
        if {$room >= $need} {
            return [dict create met 1 units $units state $state room $room]
        }
    }
    lassign $best units room
    return [dict create met 0 units $units room $room]
}

# One gate row at a given outer count, refused when the headroom left for
# the secondary drop falls short
proc ::ladis::size_clamp::gate_row {polarity current rail outer_units pad_units w bus_width need} {
    set state [stack $polarity $current $rail $outer_units $pad_units $w $bus_width]
    set room [headroom $polarity [dict get $state guard]]
    if {$room < $need} {
        set row [expr {$polarity eq "positive" ? "clamp_gate_max" : "clamp_gate_min"}]
        refuse $row [format "%d outer units of %.1f um leave %.3f V of headroom for a secondary drop of %.3f V" \
            $outer_units $w $room $need]
    }
    return $state
}

# Series resistor of least length in whole segments for R at its lowest
# corner
proc ::ladis::size_clamp::resistor {resistance} {
    variable temperatures
    set width [rule resistor_w]
    set segments 1
    while 1 {
        set length 0.0
        foreach corner [rule resistor_corners] {
            foreach temp $temperatures {
                set r [::ladis::tables::resistor $width $corner $temp]
                set need [expr {($resistance/$segments - 2*[dict get $r end])*$width/[dict get $r sheet]}]
                if {$need > $length} {set length $need}
            }
        }
        set length [round_up [expr {max($length, 2.0*$width)}]]
        if {$length <= [rule resistor_segment_max]} break
        incr segments
    }
    return [list $segments $length]
}

proc ::ladis::size_clamp::resistor_area {segments length} {
    return [expr {$segments*($length + 2*[rule resistor_end])*([rule resistor_w] + 2*[rule resistor_ring])}]
}

# Drawn area of the clamp: four unit arrays, the secondary diodes, the
# resistor and the margin of the deep n-well tub around the isolated p-well
proc ::ladis::size_clamp::drawn_area {outer_units pad_units w segments length} {
    set l [rule unit_l]
    lassign [extent $outer_units $w $l] ow oh
    lassign [extent $pad_units $w $l] pw ph
    lassign [extent [rule secondary_units] [rule secondary_w] [rule secondary_l]] sw sh
    set pwell [expr {$ow*$oh + $pw*$ph + $sw*$sh}]
    set side [expr {sqrt($pwell)}]
    set tub [dict get [outline $side $side [rule tub_margin]] area]
    return [expr {$tub + 2*$ow*$oh + $pw*$ph + $sw*$sh + [resistor_area $segments $length]}]
}

# One candidate unit width and secondary current: both gate rows, the
# larger outer count on both sides, then the resistor and the drawn area.
proc ::ladis::size_clamp::candidate {current rail w target bus_width} {
    set unit_area [expr {$w*[rule unit_l]}]
    set rated_units [whole_rows [expr {int(ceil($current/([rule diode_rating]*$unit_area) - 1e-9))}]]
    set pad_units [expr {min($rated_units, [rule units_max])}]
    set result [dict create w $w target $target pad_units $pad_units rated_units $rated_units feasible 1]
    foreach polarity {positive negative} {
        set need [secondary_drop $polarity $target]
        set row [outer_count $polarity $current $rail $pad_units $w $bus_width $need]
        dict set row need $need
        dict set result $polarity $row
        if {![dict get $row met]} {
            return [dict replace $result feasible 0 reason gate_margin]
        }
    }
    if {$rated_units > $pad_units} {
        return [dict replace $result feasible 0 reason pulse_rating]
    }
    set outer_units [whole_rows [expr {max([dict get $result positive units], [dict get $result negative units])}]]
    foreach polarity {positive negative} {
        set state [gate_row $polarity $current $rail $outer_units $pad_units $w $bus_width \
            [dict get $result $polarity need]]
        dict set result $polarity state $state
        dict set result $polarity room [headroom $polarity [dict get $state guard]]
    }
    set drops {}
    foreach polarity {positive negative} {
        set state [dict get $result $polarity state]
        lappend drops [expr {[dict get $state pad] - [dict get $state guard] - [dict get $result $polarity need]}]
    }
    set resistance [expr {[tcl::mathfunc::max {*}$drops]/$target}]
    lassign [resistor $resistance] segments length
    return [dict merge $result [dict create outer_units $outer_units drops $drops resistance $resistance \
        segments $segments length $length area [drawn_area $outer_units $pad_units $w $segments $length]]]
}

# The feasible candidate of the given rank in drawn area is sized, so that
# the caller can move to the next one when the guard's capacitance breaks
# the buffer's equations.
proc ::ladis::size_clamp::size {spec {rank 0}} {
    variable diodes
    variable temperatures
    set report {}
    set temperatures [lsort -real -unique [concat [rule temperatures] [dict get $spec temperature] \
        [lindex [dict get $spec hot_leakage_limit] 1]]]
    lassign [dict get $spec clamp_current] current duration
    set rail [dict get $spec rail]

    # pulse length
    if {$duration > [rule pulse_max]} {
        refuse pulse_length "clamp pulse of $duration s is longer than the ratings' [rule pulse_max] s"
    }

    # clamp bus width
    set bus_width [expr {max([rule bus_width_min], $current/[rule metal_rating])}]
    set bus_width [expr {min([round_up $bus_width], [rule bus_width_max])}]
    lappend report bus_width [list equation "W_bus = max(W_min, I_clamp / J_metal), at most W_max" \
        inputs "I_clamp = $current A, J_metal = [rule metal_rating] A/um, W_min = [rule bus_width_min] um, W_max = [rule bus_width_max] um" \
        value "$bus_width um" serves "clamp path metal"]

    # every unit width and secondary current, the least drawn area kept
    set candidates {}
    set feasible {}
    foreach w [rule unit_widths] {
        foreach target [rule secondary_currents] {
            set found [candidate $current $rail $w $target $bus_width]
            lappend candidates $found
            if {[dict get $found feasible]} {
                lappend feasible [list [dict get $found area] [llength $feasible] $found]
            }
        }
    }
    set ranked [lsort -real -index 0 [lsort -integer -index 1 $feasible]]
    if {$rank >= [llength $ranked] && $ranked ne ""} {
        refuse unit_choice "no clamp candidate of rank $rank; [llength $ranked] were feasible"
    }
    set chosen [lindex $ranked $rank 2]
    if {$chosen eq ""} {
        set best {}
        foreach found $candidates {
            foreach polarity {positive negative} {
                if {[dict exists $found $polarity] && ![dict get $found $polarity met]} {
                    set room [dict get $found $polarity room]
                    if {$best eq "" || $room > [lindex $best 0]} {
                        set best [list $room $polarity [dict get $found $polarity units] [dict get $found w] \
                            [dict get $found $polarity need] [dict get $found target]]
                    }
                }
            }
        }
        if {$best eq ""} {
            set first [lindex $candidates 0]
            refuse pulse_rating "[dict get $first rated_units] pad-side units needed for I_clamp = $current A, at most [rule units_max] fit"
        }
        lassign $best room polarity units w need target
        refuse gate_margin [format "no outer diode count up to %d keeps the %s gate within limit: best headroom %.3f V at %d units of %.1f um, secondary drop %.3f V at %.3g A needed, I_clamp = %g A" \
            [rule units_max] $polarity $room $units $w $need $target $current]
    }
    dict with chosen {}
    set unit_area [expr {$w*[rule unit_l]}]
    lappend report pad_units [list equation "N_pad = I_clamp / (J_diode * A_unit), in whole rows" \
        inputs "I_clamp = $current A, J_diode = [rule diode_rating] A/um2, A_unit = [::ladis::emit::number $unit_area] um2, [rule unit_columns] units a row" \
        value $pad_units serves "pulse rating of the pad-side diodes"]

    foreach polarity {positive negative} name {outer_vdd outer_vss} limit {"<= 5.5 V - margin" ">= -2.0 V + margin"} {
        set row [dict get $chosen $polarity]
        set state [dict get $row state]
        set outer_path [dict get $state outer_path]
        if {$polarity eq "positive"} {
            set base [format "VDD_max = %.2f V" [expr {$rail + [rule rail_tolerance]}]]
            set equation "VDD_max + Vf(I_clamp, A_outer) + I_clamp*(R_s + R_well + R_path) + Vf(I_R, A_sec) $limit"
            set guard [dict get $state guard]
        } else {
            set base [format "VSS_min = %.2f V" [expr {-[rule rail_tolerance]}]]
            set equation "VSS_min - Vf(I_clamp, A_outer) - I_clamp*(R_s + R_well + R_path) - Vf(I_R, A_sec) $limit"
            set guard [expr {-[dict get $state guard]}]
        }
        lappend report ${name}_units [list equation $equation \
            inputs [format "%s, I_clamp = %g A, I_R = %g A, margin = %.2f V, R_well = %.4f Ohm, R_path = %.4f Ohm, worst of %s at %s C" \
                $base $current $target [rule gate_margin] [dict get $outer_path well] \
                [expr {[dict get $outer_path total] - [dict get $outer_path well]}] [join [rule processes] /] [join $temperatures /]] \
            value [format "%d (this row alone needs %d)" $outer_units [dict get $row units]] \
            serves [format "clamp_gate_%s: guard %.3f V, headroom %.3f V for %.3f V" \
                [expr {$polarity eq "positive" ? "max" : "min"}] $guard [dict get $row room] [dict get $row need]]]
    }

    # secondary diodes within the gate margin
    lappend report secondary_units [list equation "Vf(I_R, A_sec) + I_R*R_s,sec within the gate headroom" \
        inputs [format "I_R = %g A, headroom %.3f V and %.3f V" $target [dict get $chosen positive room] [dict get $chosen negative room]] \
        value [rule secondary_units] serves "gate clamp at the buffer gate"]

    # series resistor
    lassign $drops drop_positive drop_negative
    lappend report resistor_length [list equation "R >= (V_pad - V_gate) / I_R, lowest corner, in segments of at most [rule resistor_segment_max] um" \
        inputs [format "V_pad - V_gate = %.3f V (positive %.3f, negative %.3f), I_R = %g A, W = %.2f um" \
            [tcl::mathfunc::max {*}$drops] $drop_positive $drop_negative $target [rule resistor_w]] \
        value [format "%d x %.2f um (R >= %.0f Ohm)" $segments $length $resistance] serves "secondary diode current"]

    # well terms of the chosen unit
    set wells {}
    foreach name {pad_vdd pad_vss outer_vdd outer_vss} {
        set units [expr {[string match pad* $name] ? $pad_units : $outer_units}]
        lappend wells [format "%s %.4f" $name [well_resistance [sheet $name] $w [rule unit_l] $units]]
    }
    lappend report well_resistance [list equation "R_well = R_sheet * W / (12 L) / N, taps along both long sides" \
        inputs [format "W = %.1f um, L = %.1f um, R_sheet = %.0f Ohm/sq n-well, %.0f Ohm/sq p-well and substrate" \
            $w [rule unit_l] [rule sheet_nwell] [rule sheet_pwell]] \
        value "[join $wells {, }] Ohm" serves "clamp_gate_max, clamp_gate_min, resistor length"]

    # the candidates and their drawn areas
    set tried {}
    foreach found $candidates {
        if {[dict get $found feasible]} {
            lappend tried [format "%.1f um at %.0f uA: %d outer, %d pad, %d x %.0f um, %.0f um2" \
                [dict get $found w] [expr {[dict get $found target]*1e6}] [dict get $found outer_units] \
                [dict get $found pad_units] [dict get $found segments] [dict get $found length] [dict get $found area]]
        } else {
            lappend tried [format "%.1f um at %.0f uA: fails %s" [dict get $found w] \
                [expr {[dict get $found target]*1e6}] [dict get $found reason]]
        }
    }
    lappend report unit_choice [list equation "least drawn area of the four arrays, the outer_vdd tub, the secondary diodes and the resistor over unit width and I_R" \
        inputs [join $tried "; "] \
        value [format "W = %.1f um, I_R = %g A, %.0f um2, rank %d in area" $w $target $area $rank] \
        serves "clamp_gate_max, clamp_gate_min at the least area that the buffer's equations accept"]

    # sizes
    set sizes {}
    foreach {name units uw ul} [list \
            pad_vdd $pad_units $w [rule unit_l] \
            pad_vss $pad_units $w [rule unit_l] \
            outer_vdd $outer_units $w [rule unit_l] \
            outer_vss $outer_units $w [rule unit_l] \
            sec_vdd [rule secondary_units] [rule secondary_w] [rule secondary_l] \
            sec_vss [rule secondary_units] [rule secondary_w] [rule secondary_l]] {
        set entry [dict remove [dict get $diodes $name] sheet]
        lassign [shape $units] rows columns
        lassign [geometry [expr {$columns*$rows}] $uw $ul] unit_total perim
        dict set entry model sky130_fd_pr__[dict get $entry model]
        dict set sizes $name [dict merge $entry [dict create w $uw l $ul nx $rows ny $columns area $unit_total perim $perim]]
    }
    dict set sizes rseries [dict create model [rule resistor_model] plus pad minus gate body guard \
        w [rule resistor_w] l $length segments $segments]
    lassign [unit_contacts $w [rule unit_l]] inner ring
    foreach name {pad_vdd pad_vss outer_vdd outer_vss} {
        set units [expr {[string match pad* $name] ? $pad_units : $outer_units}]
        set path($name) [dict get [path_resistance $name $units $w $bus_width] total]
    }

    # one pad resistor serves both signs, so it takes the larger
    set paths {}
    foreach {key value} [list path_pad [expr {max($path(pad_vdd), $path(pad_vss))}] \
            path_vdd $path(outer_vdd) path_vss $path(outer_vss)] {
        dict set paths $key [format %.4f $value]
    }
    dict set sizes bus [dict merge [dict create width $bus_width unit_contacts $inner ring_contacts $ring] $paths]
    dict set sizes wells [wells $sizes]

    return [dict create sizes $sizes report $report secondary_current $target candidates [llength $ranked] \
        row_units [dict create positive [dict get $chosen positive units] negative [dict get $chosen negative units]] \
        positive [dict get $chosen positive state] negative [dict get $chosen negative state] resistance $resistance]
}

# Well outlines at the guard, as the layout draws them. outer_vdd and
# pad_vss share one isolated p-well at the guard over a deep n-well tub at
# vdd, and sec_vss has a tub of its own, so their junction to the tub draws
# current into the guard. The n-well at the guard under pad_vdd, sec_vdd
# and the resistor is one band on the substrate. A tub at the guard would
# put the deep n-well's much larger junction to the substrate on the guard.
proc ::ladis::size_clamp::wells {sizes} {
    set band 0.0
    set shared 0.0
    foreach name {outer_vdd pad_vss} {
        lassign [array_extent [dict get $sizes $name]] width height
        set band [expr {max($band, $width)}]
        set shared [expr {$shared + $width*$height}]
    }
    lassign [array_extent [dict get $sizes sec_vss]] width height
    set pwell [dict create area [expr {$shared + $width*$height}] \
        perim [expr {2.0*($band + $shared/$band) + 2.0*($width + $height)}]]

    set nwell 0.0
    foreach name {pad_vdd sec_vdd} {
        lassign [array_extent [dict get $sizes $name]] width height
        set nwell [expr {$nwell + $width*$height}]
    }
    set resistor [dict get $sizes rseries]
    set nwell [expr {$nwell + [resistor_area [dict get $resistor segments] [dict get $resistor l]]}]
    set nwell [dict create area $nwell perim [expr {2.0*($band + $nwell/$band)}]]

    set tub [outline $band [expr {[dict get $pwell area]/$band}] [rule tub_margin]]
    set result [dict create guard_pwell $pwell guard_nwell $nwell vdd_tub $tub]
    dict for {name figures} $result {
        dict for {key value} $figures {
            dict set result $name $key [format %.1f $value]
        }
    }
    return $result
}

proc ::ladis::size_clamp::array_extent {entry} {
    return [extent [expr {[dict get $entry nx]*[dict get $entry ny]}] [dict get $entry w] [dict get $entry l]]
}

proc ::ladis::size_clamp::predict_gate {result spec polarity process temp} {
    set sizes [dict get $result sizes]
    lassign [dict get $spec clamp_current] current
    set rail [dict get $spec rail]
    if {$polarity eq "positive"} {
        set outer outer_vdd; set pad pad_vdd; set secondary sec_vdd; set base $rail
    } else {
        set outer outer_vss; set pad pad_vss; set secondary sec_vss; set base 0.0
    }
    set bus [dict get $sizes bus width]
    set drops {}
    foreach name [list $outer $pad] {
        set entry [dict get $sizes $name]
        set model [string map {sky130_fd_pr__ {}} [dict get $entry model]]
        set units [expr {[dict get $entry nx]*[dict get $entry ny]}]
        set path [dict get [path_resistance $name $units [dict get $entry w] $bus] total]
        lappend drops [expr {[::ladis::tables::vf $model $process $temp $current \
            [dict get $entry area] [dict get $entry perim]] + $current*$path}]
    }
    set guard [expr {$base + [lindex $drops 0]}]
    set pad_voltage [expr {$guard + [lindex $drops 1]}]

    set corner [dict get {tt tt ss hh ff ll} $process]
    set resistor [dict get $sizes rseries]
    set r [::ladis::tables::resistor [dict get $resistor w] $corner $temp]
    set resistance [expr {[dict get $r sheet]*[dict get $resistor l]/[dict get $resistor w] + 2*[dict get $r end]}]
    set entry [dict get $sizes $secondary]
    set model [string map {sky130_fd_pr__ {}} [dict get $entry model]]

    # magnitudes: gate lies between guard and pad
    set low 0.0
    set high [expr {$pad_voltage - $guard}]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5*($low + $high)}]
        set current_r [expr {($pad_voltage - $guard - $middle)/$resistance}]
        if {$current_r <= 0} {set high $middle; continue}
        set drop [::ladis::tables::vf $model $process $temp $current_r [dict get $entry area] [dict get $entry perim]]
        if {$drop > $middle} {set low $middle} else {set high $middle}
    }
    set gate [expr {$guard + 0.5*($low + $high)}]
    if {$polarity eq "negative"} {
        return [dict create gate [expr {-$gate}] guard [expr {-$guard}] pad [expr {-$pad_voltage}] resistance $resistance]
    }
    return [dict create gate $gate guard $guard pad $pad_voltage resistance $resistance]
}

proc ::ladis::size_clamp::predict {result spec} {
    set predicted {}
    foreach process [rule processes] {
        set positive [predict_gate $result $spec positive $process [dict get $spec temperature]]
        set negative [predict_gate $result $spec negative $process [dict get $spec temperature]]
        dict set predicted clamp_$process [dict create \
            gate_max [dict get $positive gate] gate_min [dict get $negative gate] \
            guard_max [dict get $positive guard] guard_min [dict get $negative guard] \
            pad_max [dict get $positive pad] pad_min [dict get $negative pad]]
    }
    return $predicted
}

# Junctions on the guard in standby, each with the sign of its reverse
# current into the guard: the outer arrays, the wells at the guard or
# under it (the parasitic junctions that the extraction does not hold),
# and the drains of the tracking buffer's output devices.
proc ::ladis::size_clamp::guard_junctions {sizes} {
    set list {}
    foreach name {outer_vdd outer_vss} sign {1 -1} {
        set entry [dict get $sizes $name]
        lappend list $name [string map {sky130_fd_pr__ {}} [dict get $entry model]] \
            [dict get $entry area] [dict get $entry perim] $sign extracted
    }
    set wells [dict get $sizes wells]
    lappend list guard_pwell diode_pw2dn [dict get $wells guard_pwell area] [dict get $wells guard_pwell perim] 1 well
    lappend list guard_nwell diode_ps2nw [dict get $wells guard_nwell area] [dict get $wells guard_nwell perim] -1 well
    set tub [rule standby_gate_tub]
    lappend list standby_gate_tub diode_ps2dn [dict get $tub area] [dict get $tub perim] -1 well
    set extent [::ladis::size_buffer::rule drain_extent]
    foreach key [lsort [dict keys $sizes tracking_buffer/*]] {
        set entry [dict get $sizes $key]
        if {[dict get $entry d] ne "out" && [dict get $entry s] ne "out"} continue
        set width [dict get $entry w]
        if {[string match *nfet* [dict get $entry model]]} {
            set model diode_pw2nd_05v5; set sign -1
        } else {
            set model diode_pd2nw_05v5; set sign 1
        }
        lappend list $key $model [expr {$width*$extent}] [expr {2.0*($width + $extent)}] $sign extracted
    }
    return $list
}

# Net reverse current into the guard, worst magnitude over the processes,
# with the part that the extracted netlist holds
proc ::ladis::size_clamp::guard_current {sizes temp} {
    set worst {}
    foreach process [rule processes] {
        set total 0.0
        set extracted 0.0
        set into 0.0
        foreach {name model area perim sign kind} [guard_junctions $sizes] {
            set current [::ladis::tables::reverse_current $model $process $temp $area $perim]
            set total [expr {$total + $sign*$current}]
            if {$sign > 0} {set into [expr {$into + $current}]}
            if {$kind eq "extracted"} {set extracted [expr {$extracted + $sign*$current}]}
        }
        set figures [dict create net $total extracted $extracted into $into process $process]
        dict set worst $process $figures
        if {![dict exists $worst worst] || abs($total) > abs([dict get $worst worst net])} {
            dict set worst worst $figures
        }
    }
    return $worst
}

proc ::ladis::size_clamp::standby_guard {sizes spec} {
    set temp [dict get $spec temperature]
    set hot [lindex [dict get $spec hot_leakage_limit] 1]
    set cold_all [guard_current $sizes $temp]
    set warm_all [guard_current $sizes $hot]
    set cold [dict get $cold_all worst]
    set warm [dict get $warm_all worst]
    set limit [rule standby_limit]
    if {abs([dict get $cold net]) > $limit} {
        refuse standby_guard_current [format "|sum I_rev into the guard - sum I_rev out of it| = %.3g A at %g C (%s), over %.3g A; %.3g A of it in the extracted junctions" \
            [expr {abs([dict get $cold net])}] $temp [dict get $cold process] $limit [dict get $cold extracted]]
    }
    set names {}
    foreach {name model area perim sign kind} [guard_junctions $sizes] {
        lappend names [format "%s %s %.0f um2" [expr {$sign > 0 ? "+" : "-"}] $name $area]
    }
    set row [list equation "|sum I_rev into the guard - sum I_rev out of it| <= [::ladis::emit::number [expr {$limit*1e12}]] pA at $temp C, guard at the pad" \
        inputs "[join $names {, }]; wells from the kit's ps2nw, ps2dn and pw2dn junctions over their outlines, drains as the diode of the same junction, worst of [join [rule processes] /]" \
        value [format "%.3g A at %g C (%.3g A in the extracted junctions, %.3g A into the guard), %.3g A at %g C (%.3g A extracted)" \
            [dict get $cold net] $temp [dict get $cold extracted] [dict get $cold into] \
            [dict get $warm net] $hot [dict get $warm extracted]] \
        serves "standby pad current, electrode within 0.1 mV of its source before en rises"]
    set predicted [dict create net_cold [expr {[dict get $cold net]*1e12}] \
        extracted_cold [expr {[dict get $cold extracted]*1e12}] \
        net_hot [expr {[dict get $warm net]*1e12}] extracted_hot [expr {[dict get $warm extracted]*1e12}] \
        extracted_hot_tt [expr {[dict get $warm_all tt extracted]*1e12}]]
    return [dict create row $row predicted $predicted]
}

# Drawn well figures, as the layout writes them, against the outlines that
# the standby guard current was summed over
proc ::ladis::size_clamp::check_wells {sizes path {tolerance 0.2}} {
    if {![file exists $path]} {
        return -code error "wells: $path not found; run the layout step first"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set drawn {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^well (\S+) (\S+) area (\S+) perim (\S+)$} $line - name layer area perim]
                || ![string is double -strict $area] || ![string is double -strict $perim] || $area <= 0} {
            return -code error "wells: unreadable line in $path: $line"
        }
        dict set drawn $name $area
    }
    set report {}
    dict for {name figures} [dict get $sizes wells] {
        if {![dict exists $drawn $name]} {
            return -code error "wells: $path holds no figure for $name"
        }
        set sized [dict get $figures area]
        set ratio [expr {[dict get $drawn $name]/$sized}]
        if {abs($ratio - 1.0) > $tolerance} {
            return -code error [format "wells: drawn %s of %.0f um2 is more than %g %% from the %.0f um2 of the sizes" \
                $name [dict get $drawn $name] [expr {$tolerance*100}] $sized]
        }
        lappend report [format "%s %.0f um2 drawn, %.0f um2 sized" $name [dict get $drawn $name] $sized]
    }
    return [join $report \n]
}
