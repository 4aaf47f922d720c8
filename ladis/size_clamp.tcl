# Pad protection sizing of the guarded input (input_clamp)

namespace eval ::ladis::size_clamp {
    # Design rules of the clamp. The gate limits are the 5 V devices' rating and
    # the same numbers as the locked clamp rows. The pulse ratings are our own
    # choice for pulses up to pulse_max and are kept apart from the spec.
    # unit_pitch is the drawn pitch across the units, the unit width and the
    # generator's 1.66 um margin (layout/common.tcl).
    variable rules {
        gate_max            5.5
        gate_min            -2.0
        gate_margin         0.1
        rail_tolerance      0.3
        pulse_max           1e-6
        diode_rating        0.25e-3
        secondary_current   50e-6
        metal_rating        25e-3
        bus_width_min       10.0
        bus_width_max       60.0
        plane_sheet         0.0342
        feed_length         20.0
        unit_w              5.0
        unit_l              40.0
        unit_pitch          6.66
        unit_columns        4
        secondary_w         5.0
        secondary_l         10.0
        secondary_units     16
        units_max           400
        contact_pitch       0.34
        contact_size        0.17
        contact_enclosure   0.06
        licon_p             585.0
        licon_n             185.0
        resistor_w          2.85
        resistor_model      sky130_fd_pr__res_high_po_2p85
        grid                0.01
        processes           {tt ss ff}
        resistor_corners    {tt ll hh}
        temperatures        {0 27 85}
    }

    # diodes of the cell: kit model, nets and the well they sit in
    variable diodes {
        pad_vdd   {model diode_pd2nw_05v5 anode pad   cathode guard well guard_nwell}
        pad_vss   {model diode_pw2nd_05v5 anode guard cathode pad   well guard_pwell}
        outer_vdd {model diode_pd2nw_05v5 anode guard cathode vdd   well vdd_nwell}
        outer_vss {model diode_pw2nd_05v5 anode vss   cathode guard well substrate}
        sec_vdd   {model diode_pd2nw_05v5 anode gate  cathode guard well guard_nwell}
        sec_vss   {model diode_pw2nd_05v5 anode guard cathode gate  well guard_pwell}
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

# Contacts of one unit: the diffusion filled at the contact pitch, and the
# generator's tap ring, each side of which Magic cuts as a row of its own
# 0.07 um longer than the unit's side.

proc ::ladis::size_clamp::contact_count {length} {
    set usable [expr {$length - 2*[rule contact_enclosure] - [rule contact_size]}]
    if {$usable < 0} {return 0}
    return [expr {int(floor($usable/[rule contact_pitch])) + 1}]
}

proc ::ladis::size_clamp::unit_contacts {w l} {
    set inner [expr {[contact_count $w]*[contact_count $l]}]
    set ring 0
    foreach side [list $w $l] {
        incr ring [expr {2*int(floor(($side + 0.07 + [rule contact_size])/[rule contact_pitch] + 1e-9))}]
    }
    return [list $inner $ring]
}

# geometry of N units

proc ::ladis::size_clamp::geometry {units w l} {
    set area [expr {$units*$w*$l}]
    set perim [expr {$units*2.0*($w + $l)}]
    return [list $area $perim]
}

# Drawn clamp path resistance of N units. The inner contacts land on the
# unit's own diffusion and the ring's on the tap of the other kind (p+ inside
# and n+ ring for diode_pd2nw_05v5, the reverse for diode_pw2nd_05v5), each at
# the kit's contact resistance. The array is covered by a met2 and met3 plane
# tapped evenly along its length, which gives a third of its end-to-end
# resistance, and a feed strap of the bus width joins it to the pad or rail.
proc ::ladis::size_clamp::path_resistance {model units bus_width} {
    lassign [unit_contacts [rule unit_w] [rule unit_l]] inner ring
    if {[string match *pd2nw* $model]} {
        set contacts [expr {[rule licon_p]/($inner*$units) + [rule licon_n]/($ring*$units)}]
    } else {
        set contacts [expr {[rule licon_n]/($inner*$units) + [rule licon_p]/($ring*$units)}]
    }
    set columns [expr {min($units, [rule unit_columns])}]
    set rows [expr {int(ceil(double($units)/$columns))}]
    set length [expr {$rows*[rule unit_pitch]}]
    set width [expr {$columns*([rule unit_l] + [rule unit_pitch] - [rule unit_w])}]
    set plane [expr {[rule plane_sheet]*$length/(3.0*$width)}]
    set feed [expr {[rule plane_sheet]*[rule feed_length]/$bus_width}]
    return [dict create contacts $contacts plane $plane feed $feed \
        total [expr {$contacts + $plane + $feed}] length $length]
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

proc ::ladis::size_clamp::stack {polarity current rail outer_units pad_units bus_width} {
    variable diodes
    if {$polarity eq "positive"} {
        set outer outer_vdd; set pad pad_vdd; set base [expr {$rail + [rule rail_tolerance]}]
    } else {
        set outer outer_vss; set pad pad_vss; set base 0.0
    }
    lassign [geometry $outer_units [rule unit_w] [rule unit_l]] outer_area outer_perim
    lassign [geometry $pad_units [rule unit_w] [rule unit_l]] pad_area pad_perim
    set outer_path [path_resistance [dict get $diodes $outer model] $outer_units $bus_width]
    set pad_path [path_resistance [dict get $diodes $pad model] $pad_units $bus_width]
    set outer_drop [expr {[vf_worst [dict get $diodes $outer model] $current $outer_area $outer_perim] \
        + $current*[dict get $outer_path total]}]
    set pad_drop [expr {[vf_worst [dict get $diodes $pad model] $current $pad_area $pad_perim] \
        + $current*[dict get $pad_path total]}]
    set guard [expr {$base + $outer_drop}]
    return [dict create guard $guard pad [expr {$guard + $pad_drop}] \
        outer_drop $outer_drop pad_drop $pad_drop outer_path $outer_path pad_path $pad_path]
}

proc ::ladis::size_clamp::secondary_drop {polarity current} {
    set model [expr {$polarity eq "positive" ? "diode_pd2nw_05v5" : "diode_pw2nd_05v5"}]
    lassign [geometry [rule secondary_units] [rule secondary_w] [rule secondary_l]] area perim
    return [vf_worst $model $current $area $perim]
}

# Headroom from guard to gate limit, one polarity. The negative side takes the
# supply tolerance as a ground shift, so both sides keep the same margin.
proc ::ladis::size_clamp::headroom {polarity guard} {
    if {$polarity eq "positive"} {
        return [expr {[rule gate_max] - [rule gate_margin] - $guard}]
    }
    return [expr {-[rule gate_min] - [rule gate_margin] - [rule rail_tolerance] - $guard}]
}

proc ::ladis::size_clamp::size {spec} {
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

    # pad-side diodes from the pulse rating
    set unit_area [expr {[rule unit_w]*[rule unit_l]}]
    set pad_units [expr {int(ceil($current/([rule diode_rating]*$unit_area) - 1e-9))}]
    set columns [rule unit_columns]
    set pad_units [expr {$columns*int(ceil(double($pad_units)/$columns))}]
    set rated_units $pad_units
    set pad_units [expr {min($pad_units, [rule units_max])}]
    lappend report pad_units [list equation "N_pad = I_clamp / (J_diode * A_unit), in whole rows" \
        inputs "I_clamp = $current A, J_diode = [rule diode_rating] A/um2, A_unit = $unit_area um2, [rule unit_columns] units a row" \
        value $pad_units serves "pulse rating of the pad-side diodes"]

    # outer diodes: smallest count that leaves the secondary drop at I_R
    set target [rule secondary_current]
    set chosen {}
    foreach polarity {positive negative} {
        set need [secondary_drop $polarity $target]
        set best {}
        for {set units $pad_units} {$units <= [rule units_max]} {incr units $columns} {
            set state [stack $polarity $current $rail $units $pad_units $bus_width]
            set room [headroom $polarity [dict get $state guard]]
            if {$best eq "" || $room > [lindex $best 1]} {set best [list $units $room]}
            if {$room >= $need} {
                dict set chosen $polarity [list $units $state $room $need]
                break
            }
        }
        if {![dict exists $chosen $polarity]} {
            lassign $best units room
            refuse gate_margin [format "no outer diode count up to %d keeps the %s gate within limit: best headroom %.3f V at %d units, secondary drop %.3f V at %.3g A needed, I_clamp = %g A" \
                [rule units_max] $polarity $room $units $need $target $current]
        }
    }
    if {$rated_units > [rule units_max]} {
        refuse pulse_rating "$rated_units pad-side units needed for I_clamp = $current A, at most [rule units_max] fit"
    }
    lassign [dict get $chosen positive] outer_vdd_units positive_state positive_room positive_need
    lassign [dict get $chosen negative] outer_vss_units negative_state negative_room negative_need
    lappend report outer_vdd_units [list equation "VDD_max + Vf(I_clamp, A_outer) + I_clamp*(R_s + R_path) + Vf(I_R, A_sec) <= 5.5 V - margin" \
        inputs [format "VDD_max = %.2f V, I_clamp = %g A, I_R = %g A, margin = %.2f V, R_path = %.4f Ohm, worst of %s at %s C" \
            [expr {$rail + [rule rail_tolerance]}] $current $target [rule gate_margin] \
            [dict get $positive_state outer_path total] [join [rule processes] /] [join $temperatures /]] \
        value $outer_vdd_units serves [format "clamp_gate_max: guard %.3f V, headroom %.3f V for %.3f V" \
            [dict get $positive_state guard] $positive_room $positive_need]]
    lappend report outer_vss_units [list equation "VSS_min - Vf(I_clamp, A_outer) - I_clamp*(R_s + R_path) - Vf(I_R, A_sec) >= -2.0 V + margin" \
        inputs [format "VSS_min = %.2f V, I_clamp = %g A, I_R = %g A, margin = %.2f V, R_path = %.4f Ohm, worst of %s at %s C" \
            [expr {-[rule rail_tolerance]}] $current $target [rule gate_margin] [dict get $negative_state outer_path total] \
            [join [rule processes] /] [join $temperatures /]] \
        value $outer_vss_units serves [format "clamp_gate_min: guard %.3f V, headroom %.3f V for %.3f V" \
            [expr {-[dict get $negative_state guard]}] $negative_room $negative_need]]

    # secondary diodes within the gate margin
    lappend report secondary_units [list equation "Vf(I_R, A_sec) + I_R*R_s,sec within the gate headroom" \
        inputs [format "I_R = %g A, headroom %.3f V and %.3f V" $target $positive_room $negative_room] \
        value [rule secondary_units] serves "gate clamp at the buffer gate"]

    # series resistor
    set drop_positive [expr {[dict get $positive_state pad] - [dict get $positive_state guard] - $positive_need}]
    set drop_negative [expr {[dict get $negative_state pad] - [dict get $negative_state guard] - $negative_need}]
    set drop [expr {max($drop_positive, $drop_negative)}]
    set resistance [expr {$drop/$target}]
    set width [rule resistor_w]
    set length 0.0
    foreach corner [rule resistor_corners] {
        foreach temp $temperatures {
            set r [::ladis::tables::resistor $width $corner $temp]
            set need [expr {($resistance - 2*[dict get $r end])*$width/[dict get $r sheet]}]
            if {$need > $length} {set length $need}
        }
    }
    set length [round_up [expr {max($length, 2.0*$width)}]]
    lappend report resistor_length [list equation "R >= (V_pad - V_gate) / I_R, lowest corner" \
        inputs [format "V_pad - V_gate = %.3f V (positive %.3f, negative %.3f), I_R = %g A, W = %.2f um" \
            $drop $drop_positive $drop_negative $target $width] \
        value [format "%.2f um (R >= %.0f Ohm)" $length $resistance] serves "secondary diode current"]

    # sizes
    set sizes {}
    foreach {name units w l} [list \
            pad_vdd $pad_units [rule unit_w] [rule unit_l] \
            pad_vss $pad_units [rule unit_w] [rule unit_l] \
            outer_vdd $outer_vdd_units [rule unit_w] [rule unit_l] \
            outer_vss $outer_vss_units [rule unit_w] [rule unit_l] \
            sec_vdd [rule secondary_units] [rule secondary_w] [rule secondary_l] \
            sec_vss [rule secondary_units] [rule secondary_w] [rule secondary_l]] {
        set entry [dict get $diodes $name]
        set columns [expr {$units >= [rule unit_columns] ? [rule unit_columns] : 1}]
        set rows [expr {int(ceil(double($units)/$columns))}]
        lassign [geometry [expr {$columns*$rows}] $w $l] area perim
        dict set entry model sky130_fd_pr__[dict get $entry model]
        dict set sizes $name [dict merge $entry [dict create w $w l $l nx $columns ny $rows area $area perim $perim]]
    }
    dict set sizes rseries [dict create model [rule resistor_model] plus pad minus gate body guard w $width l $length]
    lassign [unit_contacts [rule unit_w] [rule unit_l]] inner ring
    set paths {}
    foreach name {pad_vdd pad_vss outer_vdd outer_vss} {
        set units [expr {[dict get $sizes $name nx]*[dict get $sizes $name ny]}]
        set model [dict get $sizes $name model]
        set path($name) [dict get [path_resistance $model $units $bus_width] total]
    }

    # one pad resistor serves both signs, so it takes the larger
    foreach {key value} [list path_pad [expr {max($path(pad_vdd), $path(pad_vss))}] \
            path_vdd $path(outer_vdd) path_vss $path(outer_vss)] {
        dict set paths $key [format %.4f $value]
    }
    dict set sizes bus [dict merge [dict create width $bus_width unit_contacts $inner ring_contacts $ring] $paths]

    return [dict create sizes $sizes report $report \
        positive $positive_state negative $negative_state resistance $resistance]
}

# Gate voltage of the sized cell under the clamp bench's conditions: ideal
# rails at the nominal rail, one process and temperature. The resistor's
# current and the secondary drop are solved together by bisection.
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
        set path [dict get [path_resistance $model $units $bus] total]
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
