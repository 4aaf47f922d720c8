# Tracking buffer, bias and standby gate sizing of the guarded input

namespace eval ::ladis::size_buffer {
    # Design rules. The electrode is that of the wake bench. step_limit is
    # the pad step at wake-up, 0.7 mV of the 1 mV that puts 10 pA through
    # the electrode. guard_share is the part of the wake time given to the
    # guard's settling, and wake_share that of the four wake-up terms.
    # residual_current is what the wake-up may leave in the electrode, 3 pA
    # of the 10 pA, and electrode_charge the charge that leaves it once the
    # pad relaxes. active_share is the part of the active current for the
    # tracking buffer and the bias; the channel buffer has the rest.
    # wiring_coupling is the shield and resistor-body capacitance from guard
    # to pad and gate in the extraction of input_clamp. oxide_capacitance is
    # that of the 11.6 nm oxide of the 5 V cards (toxe), and a device in weak
    # inversion shows about a quarter of it at its gate (weak_inversion_gate).
    # The p cascodes are 4 um long because at 2 um the ff card's impact
    # ionisation takes 10 % of their current into the well.
    variable rules {
        electrode_capacitance 10e-12
        step_limit          0.7e-3
        guard_share         0.7
        active_share        0.7
        wiring_coupling     1.35e-12
        oxide_capacitance   2.98e-15
        electrode_resistance 100e6
        residual_current    3e-12
        electrode_charge    5e-15
        wake_share          0.7
        unit_grid           10e-9
        unit_min            50e-9
        tail_units          4
        sink_extra_units    0.5
        beta_ratio          4
        input_length        20.0
        input_width_max     200.0
        finger_max          20.0
        width_grid          1.0
        mirror_length       10.0
        reference_n_width   4.0
        reference_p_width   8.0
        stack_length        19.5
        stack_count         6
        load_gmid           8.0
        cascode_n           {w 10 l 2}
        cascode_p           {w 20 l 4}
        vcn_diode           {w 1 l 20}
        vcp_diode           {w 0.42 l 20}
        switch              {w 1 l 0.5}
        startup_pull        {w 0.42 l 20 count 16}
        startup_sense       {w 4 l 10}
        startup_device      {w 1 l 1}
        resistor_model      sky130_fd_pr__res_high_po_0p35
        resistor_width      0.35
        resistor_segments   4
        drain_extent        0.29
        table_length        4.0
        weak_inversion_gate 0.25
        headroom_margin     0.1
        processes           {tt ss ff}
    }
    variable nfet sky130_fd_pr__nfet_g5v0d10v5
    variable pfet sky130_fd_pr__pfet_g5v0d10v5
}

proc ::ladis::size_buffer::rule {name} {
    variable rules
    return [dict get $rules $name]
}

proc ::ladis::size_buffer::refuse {equation message} {
    return -code error -errorcode [list LADIS SIZE $equation] "equation $equation: $message"
}

proc ::ladis::size_buffer::grid_up {value grid} {
    return [expr {ceil($value/$grid - 1e-9)*$grid}]
}

# gm/ID and Vgs of a long device, read at the table's longest length with
# the same current per square
proc ::ladis::size_buffer::equivalent_density {current width length} {
    return [expr {$current/$width*$length/[rule table_length]}]
}

# table name of a kit model
proc ::ladis::size_buffer::short {model} {
    return [string map {sky130_fd_pr__ {}} $model]
}

# length of a load stack, its devices in series
proc ::ladis::size_buffer::stacked {} {
    return [expr {[rule stack_length]*[rule stack_count]}]
}

# tail and sink currents of a bias unit
proc ::ladis::size_buffer::currents {unit} {
    set tail [expr {[rule tail_units]*$unit}]
    return [list $tail [expr {$tail/2.0 + [rule sink_extra_units]*$unit}]]
}

proc ::ladis::size_buffer::saturation {model process temp area perim} {
    set d [::ladis::tables::diode $model $process $temp]
    return [expr {[dict get $d js]*$area + [dict get $d jsw]*$perim}]
}

proc ::ladis::size_buffer::gmid {model process temp current width length} {
    set model [short $model]
    set density [equivalent_density $current $width $length]
    return [::ladis::tables::gmid $model $process $temp [rule table_length] $density]
}

proc ::ladis::size_buffer::vgs {model process temp current width length} {
    set model [short $model]
    set density [equivalent_density $current $width $length]
    return [::ladis::tables::vgs $model $process $temp [rule table_length] $density]
}

# Pelgrom coefficient, the largest sigma(Vt) sqrt(WL) of the table's
# sizes. The 40-sample table does not scale exactly as 1/sqrt(WL), so
# the largest is taken.
proc ::ladis::size_buffer::pelgrom {model process temp} {
    set model [short $model]
    set worst 0.0
    foreach area {4.0 16.0 100.0 400.0} {
        set value [expr {[::ladis::tables::sigma_vt $model $process $temp $area]*sqrt($area)}]
        if {$value > $worst} {set worst $value}
    }
    return $worst
}

proc ::ladis::size_buffer::sigma_vt {model process temp area} {
    return [expr {[pelgrom $model $process $temp]/sqrt($area)}]
}

# Junctions between the guard and the pad or gate node. The standby gate's
# drains are counted as the diode of the same junction, with the drawn
# drain extent.
proc ::ladis::size_buffer::coupled_junctions {clamp} {
    set list {}
    foreach name {pad_vdd pad_vss sec_vdd sec_vss} {
        set entry [dict get $clamp $name]
        set model [short [dict get $entry model]]
        lappend list $name $model [dict get $entry area] [dict get $entry perim]
    }
    lassign [dict get [rule switch] w] width
    set area [expr {$width*[rule drain_extent]}]
    set perim [expr {2.0*($width + [rule drain_extent])}]
    lappend list standby_p diode_pd2nw_05v5 $area $perim standby_n diode_pw2nd_05v5 $area $perim
    return $list
}

# The outer arrays and the wells on the guard or under it
proc ::ladis::size_buffer::outer_junctions {clamp} {
    set list {}
    foreach {name model area perim sign kind} [::ladis::size_clamp::guard_junctions $clamp] {
        lappend list $name $model $area $perim
    }
    return $list
}

proc ::ladis::size_buffer::capacitance {junctions bias} {
    set total 0.0
    foreach {name model area perim} $junctions {
        set worst 0.0
        foreach process [rule processes] {
            set value [::ladis::tables::junction_cap $model $process 27 $bias $area $perim]
            if {$value > $worst} {set worst $value}
        }
        set total [expr {$total + $worst}]
    }
    return $total
}

# Junction current at a forward bias of v, summed, worst process
proc ::ladis::size_buffer::junction_leakage {junctions temp v} {
    set worst 0.0
    foreach process [rule processes] {
        set total 0.0
        foreach {name model area perim} $junctions {
            set n [dict get [::ladis::tables::diode $model $process $temp] n]
            set thermal [expr {$::ladis::tables::k_over_q*[::ladis::tables::kelvin $temp]*$n}]
            set total [expr {$total + [saturation $model $process $temp $area $perim]*(exp($v/$thermal) - 1.0)}]
        }
        if {$total > $worst} {set worst $total}
    }
    return $worst
}

# Reverse leakage of the outer diodes, which the buffer must carry, at the
# far end of the input range
proc ::ladis::size_buffer::outer_leakage {clamp temp} {
    set worst 0.0
    foreach process [rule processes] {
        set total 0.0
        foreach {name model area perim} [outer_junctions $clamp] {
            set total [expr {$total + [saturation $model $process $temp $area $perim]}]
        }
        if {$total > $worst} {set worst $total}
    }
    return $worst
}

# Longest settling time constant that brings C_c * dV/dt under the leakage
# limit within t after a step of v: t >= tau * ln(C_c * v / (tau * I_limit))
proc ::ladis::size_buffer::settling_tau {coupling step limit time} {
    set low 1e-12
    set high $time
    for {set pass 0} {$pass < 100} {incr pass} {
        set tau [expr {sqrt($low*$high)}]
        set ratio [expr {$coupling*$step/($tau*$limit)}]
        set needed [expr {$ratio > 1.0 ? $tau*log($ratio) : 0.0}]
        if {$needed > $time} {set high $tau} else {set low $tau}
    }
    return $low
}

# Stack width that puts a load at the rule's gm/ID
proc ::ladis::size_buffer::load_width {model current} {
    set length [stacked]
    set start [expr {max(1.0, ceil($current*$length/[rule table_length]/1e-5))}]
    for {set width $start} {$width <= 200.0} {set width [expr {$width + 1.0}]} {
        set worst 0.0
        foreach process [rule processes] {
            set value [gmid $model $process 27 $current $width $length]
            if {$value > $worst} {set worst $value}
        }
        if {$worst >= [rule load_gmid]} {
            return [expr {max(1.0, $width - 1.0)}]
        }
    }
    return 200.0
}

# Input-referred offset of the folded cascode at one end of the range or in
# the middle. Each pair of matched devices adds 2 sigma(Vt)^2 (gm/Gm)^2.
proc ::ladis::size_buffer::offset {design process where} {
    variable nfet
    variable pfet
    dict with design {}
    set stack [stacked]
    set half_n [expr {$tail/2.0}]
    set gm_n [expr {[gmid $nfet $process 27 $half_n $input_n_w [rule input_length]]*$half_n}]
    set gm_p [expr {[gmid $pfet $process 27 $half_n $input_p_w [rule input_length]]*$half_n}]
    switch -- $where {
        low {set on_n 0; set on_p 1}
        high {set on_n 1; set on_p 0}
        middle {set on_n 1; set on_p 1}
    }
    set gm [expr {$on_n*$gm_n + $on_p*$gm_p}]
    set top [expr {$sink - $on_p*$half_n + $on_n*$half_n}]
    set gm_sink [expr {[gmid $nfet $process 27 $sink $sink_w $stack]*$sink}]
    set gm_top [expr {[gmid $pfet $process 27 $top $top_w $stack]*$top}]
    set s_n [sigma_vt $nfet $process 27 [expr {$input_n_w*[rule input_length]}]]
    set s_p [sigma_vt $pfet $process 27 [expr {$input_p_w*[rule input_length]}]]
    set s_sink [sigma_vt $nfet $process 27 [expr {$sink_w*$stack}]]
    set s_top [sigma_vt $pfet $process 27 [expr {$top_w*$stack}]]
    set variance [expr {2.0*(pow($on_n*$s_n*$gm_n/$gm, 2) + pow($on_p*$s_p*$gm_p/$gm, 2) \
        + pow($s_sink*$gm_sink/$gm, 2) + pow($s_top*$gm_top/$gm, 2))}]
    return [dict create sigma [expr {sqrt($variance)}] gm $gm gm_sink $gm_sink gm_top $gm_top top $top]
}

# DC gain from the cascoded output resistance, output devices at the rule's
# table length
proc ::ladis::size_buffer::gain {design process gm top} {
    variable nfet
    variable pfet
    dict with design {}
    set tl [rule table_length]
    set stack [stacked]
    set casc_n [expr {$sink - $tail/2.0}]
    set ro_top [expr {[::ladis::tables::early [short $pfet] $process 27 $tl [equivalent_density $top $top_w $stack]]/$top}]
    set ro_sink [expr {[::ladis::tables::early [short $nfet] $process 27 $tl [equivalent_density $sink $sink_w $stack]]/$sink}]
    lassign [dict values [rule cascode_p]] cpw cpl
    lassign [dict values [rule cascode_n]] cnw cnl
    set gm_cp [expr {[gmid $pfet $process 27 $top $cpw $cpl]*$top}]
    set ro_cp [expr {[::ladis::tables::early [short $pfet] $process 27 $tl [equivalent_density $top $cpw $cpl]]/$top}]
    set gm_cn [expr {[gmid $nfet $process 27 $casc_n $cnw $cnl]*$casc_n}]
    set ro_cn [expr {[::ladis::tables::early [short $nfet] $process 27 $tl [equivalent_density $casc_n $cnw $cnl]]/$casc_n}]
    set r_top [expr {$gm_cp*$ro_cp*$ro_top}]
    set r_bottom [expr {$gm_cn*$ro_cn*$ro_sink}]
    return [expr {$gm*$r_top*$r_bottom/($r_top + $r_bottom)}]
}

proc ::ladis::size_buffer::worst_offset {design spec} {
    variable pfet
    lassign [dict get $spec input_range] low high
    set rail [dict get $spec rail]
    set result {sigma 0 systematic 0}
    foreach process [rule processes] {
        foreach where {low middle high} {
            set o [offset $design $process $where]
            set a [gain $design $process [dict get $o gm] [dict get $o top]]

            # the output rests near the mirror's gate without feedback
            set balance [expr {$rail - [vgs $pfet $process 27 [dict get $o top] [dict get $design top_w] \
                [stacked]]}]
            set swing [expr {max(abs($high - $balance), abs($balance - $low))}]
            set load [expr {[dict get $design outer_leakage]/[dict get $o gm]}]
            set systematic [expr {$swing/$a + $load}]
            if {[dict get $o sigma] > [dict get $result sigma]} {
                dict set result sigma [dict get $o sigma]
                dict set result sigma_at "$process $where"
            }
            if {$systematic > [dict get $result systematic]} {
                dict set result systematic $systematic
                dict set result gain $a
                dict set result systematic_at "$process $where"
            }
            if {![dict exists $result gm_min] || [dict get $o gm] < [dict get $result gm_min]} {
                dict set result gm_min [dict get $o gm]
            }
        }
    }
    return $result
}

# Current of a device at a gate drive, by bisection of the Vgs table in
# log density; a drive past the table gives its densest point
proc ::ladis::size_buffer::drive_current {model process temp drive width length} {
    set model [short $model]
    set low 1e-10
    set high 1e-5
    if {[::ladis::tables::vgs $model $process $temp [rule table_length] $high] < $drive} {
        return [expr {$high*$width*[rule table_length]/$length}]
    }
    for {set pass 0} {$pass < 60} {incr pass} {
        set middle [expr {sqrt($low*$high)}]
        if {[::ladis::tables::vgs $model $process $temp [rule table_length] $middle] > $drive} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {$low*$width*[rule table_length]/$length}]
}

# The start-up pull-up stays on with the bias up, its gate at nb
proc ::ladis::size_buffer::startup_current {unit rail} {
    variable nfet
    variable pfet
    set pull [rule startup_pull]
    set worst 0.0
    foreach process [rule processes] {
        set drive [expr {$rail - [vgs $nfet $process 27 $unit [rule reference_n_width] [rule mirror_length]]}]
        set current [drive_current $pfet $process 27 $drive [dict get $pull w] \
            [expr {[dict get $pull l]*[dict get $pull count]}]]
        set worst [expr {max($worst, $current)}]
    }
    return $worst
}

proc ::ladis::size_buffer::active_current {unit rail} {
    lassign [currents $unit] tail sink
    return [expr {2.0*$unit + $tail + 2.0*$sink + 3.0*$unit + [startup_current $unit $rail]}]
}

# saturation voltage 2 / (gm/ID) of a device at its current
proc ::ladis::size_buffer::saturation_voltage {model process temp current width length} {
    return [expr {2.0/[gmid $model $process $temp $current $width $length]}]
}

# Headroom of each load and its cascode at ss and 0 C: towards vdd at the
# top of the input range, towards vss at the bottom
proc ::ladis::size_buffer::headroom {design spec} {
    variable nfet
    variable pfet
    dict with design {}
    set rail [dict get $spec rail]
    lassign [dict get $spec input_range] low high
    set margin [rule headroom_margin]
    set stack [stacked]
    set top [expr {$sink + $tail/2.0}]
    lassign [dict values [rule cascode_p]] cpw cpl
    lassign [dict values [rule cascode_n]] cnw cnl
    set result {}
    foreach side {top sink} model [list $pfet $nfet] current [list $top $sink] width [list $top_w $sink_w] \
            cascode [list [list $cpw $cpl] [list $cnw $cnl]] room [list [expr {$rail - $high - $margin}] [expr {$low - $margin}]] {
        lassign $cascode cw cl
        set load 0.0
        set upper 0.0
        foreach process [rule processes] {
            set load [expr {max($load, [saturation_voltage $model $process 0 $current $width $stack])}]
            set upper [expr {max($upper, [saturation_voltage $model $process 0 $current $cw $cl])}]
        }
        dict set result $side [dict create load $load cascode $upper room $room met [expr {$load + $upper <= $room}]]
    }
    return $result
}

# gate capacitance on a net of the buffer or the bias, Cox W L of every
# device whose gate it is
proc ::ladis::size_buffer::gate_capacitance {cells net} {
    set area 0.0
    dict for {cell entries} $cells {
        dict for {name entry} $entries {
            if {[dict exists $entry g] && [dict get $entry g] eq $net} {
                set area [expr {$area + [dict get $entry w]*[dict get $entry l]}]
            }
        }
    }
    return [expr {[rule oxide_capacitance]*$area}]
}

# node of the longest slewing time, and that time
proc ::ladis::size_buffer::slowest {slews} {
    set node ""
    set time 0.0
    dict for {name value} $slews {
        if {$value > $time} {set node $name; set time $value}
    }
    if {$node eq ""} {
        return -code error "wake-up: no slewing node"
    }
    return [list $node $time]
}

# Wake-up terms of the sized cells. The bias lines are charged by the
# start-up device and then settle to 1 %; the buffer's bias and mirror nodes
# slew at once from their standby levels, so the longest counts; the guard
# settles against C_eff from the offset step down to the error that leaves
# the residual current in the electrode.
proc ::ladis::size_buffer::wake {design cells spec capacitance} {
    variable nfet
    variable pfet
    dict with design {}
    dict with capacitance {}
    set rail [dict get $spec rail]
    lassign [dict get $spec input_range] low high
    set ml [rule mirror_length]
    set ref_w [rule reference_n_width]
    set ref_p [rule reference_p_width]

    # bias lines
    set start [rule startup_device]
    set i_start 1e9
    set t_settle 0.0
    set v_nb 0.0
    set v_pb 0.0
    foreach process [rule processes] {
        set i_start [expr {min($i_start, [drive_current $nfet $process 27 $rail [dict get $start w] [dict get $start l]])}]
        set v_nb [expr {max($v_nb, [vgs $nfet $process 27 $unit $ref_w $ml])}]
        set v_pb [expr {max($v_pb, [vgs $pfet $process 27 $unit $ref_p $ml])}]
        set g_nb [expr {[gmid $nfet $process 27 $unit $ref_w $ml]*$unit}]
        set g_pb [expr {[gmid $pfet $process 27 $unit $ref_p $ml]*$unit}]
        set t_settle [expr {max($t_settle, log(100.0)*([gate_capacitance $cells nb]/$g_nb + [gate_capacitance $cells pb]/$g_pb))}]
    }
    set t_bias [expr {([gate_capacitance $cells nb]*$v_nb + [gate_capacitance $cells pb]*$v_pb)/$i_start + $t_settle}]

    # internal nodes from their standby levels: x from vdd on the cascode's
    # least current, the others from their rails on I_u
    set stack [stacked]
    set least [expr {$sink - $tail/2.0}]
    set diode_w [expr {$sink_w*$unit/$sink}]
    set nodes {}
    foreach process [rule processes] {
        dict lappend nodes x [vgs $pfet $process 27 $least $top_w $stack] $least
        dict lappend nodes nsk [vgs $nfet $process 27 $unit $diode_w $stack] $unit
        dict lappend nodes vcn [vgs $nfet $process 27 $unit [dict get [rule vcn_diode] w] [dict get [rule vcn_diode] l]] $unit
        dict lappend nodes vcp [vgs $pfet $process 27 $unit [dict get [rule vcp_diode] w] [dict get [rule vcp_diode] l]] $unit
    }
    set slews {}
    dict for {node pairs} $nodes {
        set gates [gate_capacitance $cells $node]
        if {$gates <= 0.0} {
            return -code error "wake-up: no gate on node $node in the sized cells"
        }
        set worst 0.0
        foreach {level current} $pairs {
            set worst [expr {max($worst, $level*$gates/$current)}]
        }
        dict set slews $node $worst
    }
    lassign [slowest $slews] slowest t_slew

    # guard from the offset step
    set ce [rule electrode_capacitance]
    set re [rule electrode_resistance]
    set k [expr {$c_couple/($c_couple + $ce)}]
    set c_input [expr {[gate_capacitance $cells fb]*[rule weak_inversion_gate]}]
    set c_outer [expr {$c_guard - $c_couple + $c_input}]
    set c_eff [expr {$c_outer*($c_couple + $ce)/$ce + $c_couple}]
    set tau [expr {$c_eff/$gm_min}]
    set error [expr {[rule residual_current]*$re*(1.0 - $k)/$k}]
    set t_guard [expr {$step > $error ? $tau*log($step/$error) : 0.0}]

    # charge through the electrode
    set gate_switch [rule switch]
    set vt 0.0
    foreach process [rule processes] {
        set vt [expr {max($vt, [::ladis::tables::vt [short $nfet] $process 27 [dict get $gate_switch w] [dict get $gate_switch l]])}]
    }
    set channel [expr {[rule oxide_capacitance]*[dict get $gate_switch w]*[dict get $gate_switch l]*($rail - $low - $vt)/2.0}]
    set settling [expr {$k/(1.0 - $k)*$step*$tau/$re}]

    return [dict create t_bias $t_bias t_slew $t_slew slowest $slowest slews $slews t_guard $t_guard t_out 0.0 \
        total [expr {$t_bias + $t_slew + $t_guard}] tau $tau c_eff $c_eff c_input $c_input c_outer $c_outer k $k \
        error $error charge [expr {$settling + $channel}] settling_charge $settling channel_charge $channel \
        i_start $i_start]
}

# Smallest bias unit and input pairs that hold the offset bound, the
# leakage limits and the guard settling. gm/ID follows the width, so the
# two are grown in turn. The hot limit is a stretch: where the active
# current share runs out first, the largest size within it is kept.
proc ::ladis::size_buffer::search {spec clamp coupled targets} {
    variable nfet
    variable pfet
    dict with targets {}
    set unit [rule unit_min]
    set input_n_w 20.0
    set input_p_w 20.0
    for {set pass 0} {$pass < 60} {incr pass} {
        lassign [currents $unit] tail sink
        set sink_w [load_width $nfet $sink]
        set top_w [load_width $pfet [expr {$sink + $tail/2.0}]]
        set design [dict create tail $tail sink $sink sink_w $sink_w top_w $top_w \
            input_n_w $input_n_w input_p_w $input_p_w outer_leakage [outer_leakage $clamp $temp]]
        set worst [worst_offset $design $spec]
        set total [expr {[dict get $worst systematic] + 3.0*[dict get $worst sigma]}]
        set settled [expr {[dict get $worst gm_min] >= $gm_need}]
        set leak_cold [junction_leakage $coupled $temp $total]
        set leak_hot [junction_leakage $coupled $hot_temp $total]
        set hot_met [expr {$leak_hot <= $hot_limit}]
        set leaks [expr {$leak_cold <= $limit && $hot_met}]
        set state [dict create unit $unit tail $tail sink $sink sink_w $sink_w top_w $top_w \
            input_n_w $input_n_w input_p_w $input_p_w design $design worst $worst total $total \
            leak_cold $leak_cold leak_hot $leak_hot hot_met $hot_met]
        if {$total <= $bound && $settled && $leaks} {
            return $state
        }
        if {$total <= $bound && $settled && $leak_cold <= $limit} {
            set best $state
        }

        # more current for settling, or once wider pairs no longer help
        set stalled [expr {([info exists previous] && $total > 0.99*$previous) \
            || $input_n_w*1.2 > [rule input_width_max]}]
        if {($total <= $bound && $leaks) || $stalled} {
            unset -nocomplain previous
            set unit [grid_up [expr {$unit + [rule unit_grid]}] [rule unit_grid]]
            if {[active_current $unit [dict get $spec rail]] > $share} {
                if {[info exists best]} {
                    return $best
                }
                if {!$settled} {
                    refuse guard_settling [format "Gm >= C_guard / tau = %.3g S with tau = %.3g s for the %.3g s wake time needs more than %g of the %.3g A active current" \
                        $gm_need $tau $wake [rule active_share] $active_limit]
                }
                if {!$leaks} {
                    refuse input_leakage [format "sum Is (exp(V/nVt) - 1) = %.3g A at %g C and %.3g A at %g C for V = %.3f mV within %g of the %.3g A active current" \
                        $leak_cold $temp $leak_hot $hot_temp [expr {$total*1e3}] [rule active_share] $active_limit]
                }
                refuse offset_bound [format "V_sys + 3 sigma_os = %.3f mV, over %.3f mV within %g of the %.3g A active current" \
                    [expr {$total*1e3}] [expr {$bound*1e3}] [rule active_share] $active_limit]
            }
            continue
        }
        set previous $total
        set input_n_w [grid_up [expr {$input_n_w*1.2}] [rule width_grid]]
        set input_p_w [grid_up [expr {$input_p_w*1.2}] [rule width_grid]]
    }
    refuse offset_bound "no size found within 60 passes"
}

proc ::ladis::size_buffer::fingers {width} {
    return [expr {max(1, int(ceil($width/[rule finger_max] - 1e-9)))}]
}

proc ::ladis::size_buffer::device {model width length d g s b {fingers 1}} {
    return [dict create model $model w $width l $length nf $fingers d $d g $g s $s b $b]
}

proc ::ladis::size_buffer::stack {prefix model width top gate bottom body {count {}} {length {}}} {
    if {$count eq ""} {set count [rule stack_count]}
    if {$length eq ""} {set length [rule stack_length]}
    set nodes [list $top]
    for {set k 1} {$k < $count} {incr k} {lappend nodes [string tolower $prefix]_$k}
    lappend nodes $bottom
    set devices {}
    for {set k 0} {$k < $count} {incr k} {
        set letter [format %c [expr {97 + $k}]]
        dict set devices $prefix$letter [device $model $width $length \
            [lindex $nodes $k] $gate [lindex $nodes [expr {$k + 1}]] $body]
    }
    return $devices
}

proc ::ladis::size_buffer::size {spec clamp} {
    variable nfet
    variable pfet
    set report {}
    set rail [dict get $spec rail]
    lassign [dict get $spec input_range] low high
    set limit [dict get $spec leakage_limit]
    set temp [dict get $spec temperature]
    lassign [dict get $spec hot_leakage_limit] hot_limit hot_temp
    set wake [dict get $spec wake_time]
    lassign [dict get $spec supply_current] active_limit standby_limit

    # guard and coupling capacitance
    set coupled [coupled_junctions $clamp]
    set c_couple [expr {[capacitance $coupled 0.0] + [rule wiring_coupling]}]
    set c_guard [expr {$c_couple + [capacitance [outer_junctions $clamp] [expr {min($low, $rail - $high)}]]}]
    lappend report guard_capacitance [list equation "C_c = sum of Cj(0 V) between guard and pad or gate + C_wiring; C_guard = C_c + Cj of the outer diodes and the guard's wells at their least reverse bias" \
        inputs [format "pad-side, secondary, outer and standby gate junctions and the wells of input_clamp, C_wiring = %.2f pF, worst of %s" \
            [expr {[rule wiring_coupling]*1e12}] [join [rule processes] /]] \
        value [format "C_guard = %.2f pF, C_c = %.2f pF" [expr {$c_guard*1e12}] [expr {$c_couple*1e12}]] \
        serves "wake step and guard settling"]

    # wake step bound on the offset
    set ce [rule electrode_capacitance]
    set bound [expr {[rule step_limit]*($c_couple + $ce)/$c_couple}]
    lappend report offset_bound [list equation "C_c / (C_c + C_e) * (V_sys + 3 sigma_os) <= 0.7 mV" \
        inputs [format "C_c = %.2f pF, C_e = %.0f pF" [expr {$c_couple*1e12}] [expr {$ce*1e12}]] \
        value [format "V_sys + 3 sigma_os <= %.3f mV" [expr {$bound*1e3}]] serves "wake_time (electrode current after wake-up)"]

    # guard settling sets the input pairs' current
    set budget [expr {[rule guard_share]*$wake}]
    set tau [settling_tau $c_couple $bound $limit $budget]
    set gm_need [expr {$c_guard/$tau}]

    # bias unit, loads and input pairs
    set targets [dict create bound $bound limit $limit temp $temp hot_limit $hot_limit hot_temp $hot_temp \
        gm_need $gm_need tau $tau wake $wake share [expr {[rule active_share]*$active_limit}] active_limit $active_limit]
    if {[active_current [rule unit_min] $rail] > [dict get $targets share]} {
        refuse active_current [format "I = %.3g A at the least unit current of %.0f nA, more than %g of the %.3g A active current" \
            [active_current [rule unit_min] $rail] [expr {[rule unit_min]*1e9}] [rule active_share] $active_limit]
    }
    set found [search $spec $clamp $coupled $targets]
    dict with found {}
    lappend report guard_settling [list equation "Gm >= C_guard / tau, with tau * ln(C_c * V_step / (tau * I_leak)) <= t_wake * share" \
        inputs [format "C_guard = %.2f pF, C_c = %.2f pF, V_step = %.3f mV, I_leak = %g A, t_wake = %g s, share = %g" \
            [expr {$c_guard*1e12}] [expr {$c_couple*1e12}] [expr {$bound*1e3}] $limit $wake [rule guard_share]] \
        value [format "tau <= %.2f us, Gm >= %.3g S (%.3g S at the worst end)" [expr {$tau*1e6}] $gm_need [dict get $worst gm_min]] \
        serves "wake_time (guard settling)"]
    lappend report unit_current [list equation "I_tail = [rule tail_units] I_u, I_sink = I_tail / 2 + [rule sink_extra_units] I_u" \
        inputs [format "I_u on a %.0f nA grid, at least %.0f nA" [expr {[rule unit_grid]*1e9}] [expr {[rule unit_min]*1e9}]] \
        value [format "I_u = %.0f nA, I_tail = %.0f nA, I_sink = %.0f nA" [expr {$unit*1e9}] [expr {$tail*1e9}] [expr {$sink*1e9}]] \
        serves "guard settling"]
    set stack [stacked]
    lappend report load_widths [list equation "gm/ID of the sink and top stacks <= [rule load_gmid] /V at every process" \
        inputs [format "%d x %.1f um in series, I_sink = %.0f nA, I_top = %.0f nA at the top of the range" \
            [rule stack_count] [rule stack_length] [expr {$sink*1e9}] [expr {($sink + $tail/2.0)*1e9}]] \
        value [format "sink W = %.0f um, top W = %.0f um" $sink_w $top_w] serves "offset from the loads"]
    lappend report input_pairs [list equation "V_sys + 3 sigma_os <= bound, sigma_os^2 = sum of 2 (A_vt / sqrt(W L))^2 (gm / Gm)^2 over the pairs and loads" \
        inputs [format "L = %.0f um, A_vt the largest sigma(Vt) sqrt(WL) of the table, worst at %s" [rule input_length] [dict get $worst sigma_at]] \
        value [format "nfet W = %.0f um, pfet W = %.0f um, 3 sigma_os = %.3f mV, V_sys = %.3f mV" \
            $input_n_w $input_p_w [expr {3e3*[dict get $worst sigma]}] [expr {1e3*[dict get $worst systematic]}]] \
        serves "wake_time (wake step)"]
    lappend report dc_gain [list equation "A = Gm (R_top || R_bottom), R = gm_c ro_c ro_load, ro = V_A / I; V_sys = swing / A + I_outer / Gm" \
        inputs [format "V_A from the Early table at L = %.0f um, I_outer = %.3g A at %g C, worst at %s" \
            [rule table_length] [dict get $design outer_leakage] $temp [dict get $worst systematic_at]] \
        value [format "A = %.3g" [dict get $worst gain]] serves "systematic offset at 0.5 and 2.8 V"]

    # leakage of the offset at both temperatures
    set sigma3 $total
    lappend report input_leakage [list equation "sum Is (exp((V_sys + 3 sigma_os) / nVt) - 1) over the guard-to-pad and guard-to-gate junctions <= limit" \
        inputs [format "pad-side, secondary and standby gate junctions, V = %.3f mV" [expr {$sigma3*1e3}]] \
        value [format "%.3g A at %g C, %.3g A at %g C%s" $leak_cold $temp $leak_hot $hot_temp \
            [expr {$hot_met ? "" : [format ", over the %.3g A hot limit within the active current share" $hot_limit]}]] \
        serves "input_current, input_current_85c"]

    # bias resistor: delta Vgs of the beta multiplier over R
    set ratio [rule beta_ratio]
    set ref_w [rule reference_n_width]
    set delta 1e9
    set resistance 0.0
    foreach process [rule processes] {
        set d [expr {[vgs $nfet $process 27 $unit $ref_w [rule mirror_length]] \
            - [vgs $nfet $process 27 $unit [expr {$ratio*$ref_w}] [rule mirror_length]]}]
        if {$d < $delta} {set delta $d}
    }
    set target [expr {$delta/$unit}]
    set width [rule resistor_width]
    set r [::ladis::tables::resistor $width tt 27]
    set segments [rule resistor_segments]
    set length [expr {($target/$segments - 2*[dict get $r end])*$width/[dict get $r sheet]}]
    set length [grid_up $length 0.01]
    lappend report bias_resistor [list equation "R = (Vgs(I_u, W) - Vgs(I_u, K W)) / I_u, [rule resistor_segments] segments in series" \
        inputs [format "K = %d, W = %.0f um, L = %.0f um, I_u = %.0f nA, lowest delta Vgs of %s" \
            $ratio $ref_w [rule mirror_length] [expr {$unit*1e9}] [join [rule processes] /]] \
        value [format "R = %.0f kOhm, %d x %.2f um at W = %.2f um" [expr {$target*1e-3}] $segments $length $width] \
        serves "bias current"]

    # supply
    set active [active_current $unit $rail]
    lappend report active_current [list equation "I = 2 I_u (beta multiplier) + I_tail + 2 I_sink + 3 I_u (cascode and sink bias) + start-up pull-up" \
        inputs [format "I_u = %.0f nA, pull-up %.2f nA at its gate drive VDD - V_nb, share %g of %.3g A" [expr {$unit*1e9}] \
            [expr {[startup_current $unit $rail]*1e9}] [rule active_share] $active_limit] \
        value [format "%.3g A" $active] serves "active_current"]
    set standby [outer_leakage $clamp $temp]
    if {$standby > $standby_limit} {
        refuse standby_current [format "outer diode leakage %.3g A is over the %.3g A standby current" $standby $standby_limit]
    }
    lappend report standby_current [list equation "I = reverse leakage of the outer diodes and the guard's wells at the rail; en cuts every bias branch but the channel buffer's class-AB pair, whose gates vabp and vabn float with en low, so MPA and MNA conduct between gp and gn until those gates drift off" \
        inputs "outer_vdd, outer_vss and the wells at the guard of input_clamp, transistors off" \
        value [format "%.3g A" $standby] serves "standby_current (transistor leakage is measured by the supply bench)"]

    # devices
    set n_fingers [fingers $input_n_w]
    set p_fingers [fingers $input_p_w]
    set input_n_w [expr {$n_fingers*ceil($input_n_w/$n_fingers)}]
    set input_p_w [expr {$p_fingers*ceil($input_p_w/$p_fingers)}]
    set tail_nw [expr {$ref_w*[rule tail_units]}]
    set tail_pw [expr {[rule reference_p_width]*[rule tail_units]}]
    set ml [rule mirror_length]
    set il [rule input_length]
    set diode_w [expr {round($sink_w*$unit/$sink*100.0)/100.0}]
    lassign [dict values [rule cascode_n]] cnw cnl
    lassign [dict values [rule cascode_p]] cpw cpl
    lassign [dict values [rule switch]] sw sl
    set buffer [dict create \
        MNT [device $nfet $tail_nw $ml tn nb vss vss] \
        MPT [device $pfet $tail_pw $ml tp pb vdd vdd] \
        MN1 [device $nfet $input_n_w $il f1p inp tn vss $n_fingers] \
        MN2 [device $nfet $input_n_w $il f2p fb tn vss $n_fingers] \
        MP1 [device $pfet $input_p_w $il f1n inp tp vdd $p_fingers] \
        MP2 [device $pfet $input_p_w $il f2n fb tp vdd $p_fingers]]
    set buffer [dict merge $buffer [stack MN3 $nfet $sink_w f1n nsk vss vss] [stack MN4 $nfet $sink_w f2n nsk vss vss]]
    dict set buffer MN5 [device $nfet $cnw $cnl x vcn f1n vss]
    dict set buffer MN6 [device $nfet $cnw $cnl out vcn f2n vss]
    set buffer [dict merge $buffer [stack MP3 $pfet $top_w f1p x vdd vdd] [stack MP4 $pfet $top_w f2p x vdd vdd]]
    dict set buffer MP5 [device $pfet $cpw $cpl x vcp f1p vdd]
    dict set buffer MP6 [device $pfet $cpw $cpl out vcp f2p vdd]
    dict set buffer MB1 [device $pfet [rule reference_p_width] $ml nsk pb vdd vdd]
    set buffer [dict merge $buffer [stack MB2 $nfet $diode_w nsk nsk vss vss]]
    dict set buffer MB3 [device $pfet [rule reference_p_width] $ml vcn pb vdd vdd]
    dict set buffer MB4 [device $nfet [dict get [rule vcn_diode] w] [dict get [rule vcn_diode] l] vcn vcn vss vss]
    dict set buffer MB5 [device $nfet $ref_w $ml vcp nb vss vss]
    dict set buffer MB6 [device $pfet [dict get [rule vcp_diode] w] [dict get [rule vcp_diode] l] vcp vcp vdd vdd]
    dict set buffer MS1 [device $pfet $sw $sl x en vdd vdd]
    dict set buffer MS2 [device $pfet $sw $sl vcp en vdd vdd]
    dict set buffer MS3 [device $nfet $sw $sl vcn en_b vss vss]
    dict set buffer MS4 [device $nfet $sw $sl nsk en_b vss vss]
    dict set buffer MS5 [device $nfet $sw $sl tn en_b vss vss]
    dict set buffer MS6 [device $pfet $sw $sl tp en vdd vdd]

    set bias [dict create \
        MI1 [device $pfet $sw $sl en_b en vdd vdd] \
        MI2 [device $nfet $sw $sl en_b en vss vss] \
        M1 [device $nfet $ref_w $ml nb nb vss vss]]
    for {set k 0} {$k < $ratio} {incr k} {
        dict set bias M2[format %c [expr {97 + $k}]] [device $nfet $ref_w $ml pb nb r1 vss]
    }
    dict set bias P1 [device $pfet [rule reference_p_width] $ml nb pb vdd vdd]
    dict set bias P2 [device $pfet [rule reference_p_width] $ml pb pb vdd vdd]
    for {set k 1} {$k <= $segments} {incr k} {
        set minus [expr {$k == $segments ? "vss" : "r[expr {$k + 1}]"}]
        dict set bias R$k [dict create model [rule resistor_model] w $width l $length plus r$k minus $minus body vss]
    }
    dict set bias E1 [device $nfet $sw $sl nb en_b vss vss]
    dict set bias E2 [device $pfet $sw $sl pb en vdd vdd]
    dict set bias S1 [device $pfet $sw $sl su en vdd vdd]
    set pull [rule startup_pull]
    set bias [dict merge $bias [stack S2 $pfet [dict get $pull w] su nb vdd vdd [dict get $pull count] [dict get $pull l]]]
    dict set bias S3 [device $nfet [dict get [rule startup_sense] w] [dict get [rule startup_sense] l] su nb vss vss]
    dict set bias S4 [device $nfet [dict get [rule startup_device] w] [dict get [rule startup_device] l] pb su sx vss]
    dict set bias S5 [device $nfet [dict get [rule startup_device] w] [dict get [rule startup_device] l] sx en vss vss]

    set gate [dict create \
        TN [device $nfet $sw $sl gate en_b guard well] \
        TP [device $pfet $sw $sl gate en guard well]]
    lappend report standby_gate [list equation "smallest devices, both in wells at the guard" \
        inputs [format "W = %g um, L = %g um" $sw $sl] value "nfet and pfet $sw / $sl um" \
        serves "guard held at the pad in standby"]

    # headroom of the loads
    set room [headroom [dict create tail $tail sink $sink sink_w $sink_w top_w $top_w] $spec]
    set parts {}
    foreach side {top sink} {
        set r [dict get $room $side]
        lappend parts [format "%s %.3f + %.3f V of %.3f V%s" $side [dict get $r load] [dict get $r cascode] [dict get $r room] \
            [expr {[dict get $r met] ? "" : ", not met"}]]
    }
    lappend report load_headroom [list equation "2 / (gm/ID) of the load + that of its cascode <= VDD - V_in,max - margin towards vdd, V_in,min - margin towards vss, worst of [join [rule processes] /] at 0 C" \
        inputs [format "VDD = %.1f V, input %.1f to %.1f V, margin = %.2f V, I_top = %.0f nA, I_sink = %.0f nA" \
            $rail $low $high [rule headroom_margin] [expr {($sink + $tail/2.0)*1e9}] [expr {$sink*1e9}]] \
        value [join $parts {, }] serves "input_current and wake_time at the ends of the range (reported; the loads are not yet sized for least area)"]

    # wake-up terms of the cells as sized
    set cells [dict create tracking_buffer $buffer bias $bias standby_gate $gate]
    set design [dict create unit $unit tail $tail sink $sink sink_w $sink_w top_w $top_w \
        gm_min [dict get $worst gm_min] step $sigma3]
    set w [wake $design $cells $spec [dict create c_guard $c_guard c_couple $c_couple]]
    set budget [expr {[rule wake_share]*$wake}]
    lappend report wake_bias [list equation "t_bias = (C_nb V_nb + C_pb V_pb) / I_start + ln(100) (C_nb / gm_nb + C_pb / gm_pb)" \
        inputs [format "C_nb = %.2f pF, C_pb = %.2f pF from the gate areas, I_start = %.3g A of the start-up device at full drive, I_u = %.0f nA" \
            [expr {[gate_capacitance $cells nb]*1e12}] [expr {[gate_capacitance $cells pb]*1e12}] [dict get $w i_start] [expr {$unit*1e9}]] \
        value [format "%.2f us" [expr {[dict get $w t_bias]*1e6}]] serves "wake_time"]
    set slews {}
    dict for {node value} [dict get $w slews] {
        lappend slews [format "%s %.2f pF %.1f us" $node [expr {[gate_capacitance $cells $node]*1e12}] [expr {$value*1e6}]]
    }
    lappend report wake_slew [list equation "t_slew = max over the internal nodes of dV C / I from the standby level, C = Cox W L of the gates on the node" \
        inputs [format "Cox = %.2f fF/um2; x from vdd on the cascode's least current I_sink - I_tail / 2, nsk, vcn and vcp from their rails on I_u" \
            [expr {[rule oxide_capacitance]*1e15}]] \
        value [format "%.1f us (%s)" [expr {[dict get $w t_slew]*1e6}] [join $slews {, }]] serves "wake_time"]
    lappend report wake_guard [list equation "t_guard = tau ln(V_step / e), tau = C_eff / Gm, C_eff = C_outer (C_c + C_e) / C_e + C_c, e = I_res R_e (1 - k) / k, k = C_c / (C_c + C_e)" \
        inputs [format "C_outer = %.2f pF with %.2f pF of the inverting inputs (a quarter of Cox W L in weak inversion), C_c = %.2f pF, C_e = %.0f pF, R_e = %.0f MOhm, Gm = %.3g S, V_step = %.3f mV, I_res = %.0f pA" \
            [expr {[dict get $w c_outer]*1e12}] [expr {[dict get $w c_input]*1e12}] [expr {$c_couple*1e12}] \
            [expr {$ce*1e12}] [expr {[rule electrode_resistance]*1e-6}] [dict get $worst gm_min] \
            [expr {$sigma3*1e3}] [expr {[rule residual_current]*1e12}]] \
        value [format "k = %.3f, C_eff = %.2f pF, tau = %.2f us, e = %.3f mV, t_guard = %.2f us" [dict get $w k] \
            [expr {[dict get $w c_eff]*1e12}] [expr {[dict get $w tau]*1e6}] [expr {[dict get $w error]*1e3}] \
            [expr {[dict get $w t_guard]*1e6}]] serves "wake_time"]
    lappend report wake_time [list equation "t_bias + t_slew + t_guard + t_out <= [rule wake_share] t_wake" \
        inputs [format "t_out = 0 until the channel buffer is built, t_wake = %g s" $wake] \
        value [format "%.2f + %.1f + %.2f + 0 = %.1f us against %.1f us, not met: %s slews on %.0f nA" \
            [expr {[dict get $w t_bias]*1e6}] [expr {[dict get $w t_slew]*1e6}] [expr {[dict get $w t_guard]*1e6}] \
            [expr {[dict get $w total]*1e6}] [expr {$budget*1e6}] [dict get $w slowest] \
            [expr {($sink - $tail/2.0)*1e9}]] \
        serves "wake_time (reported, refuses nothing yet)"]
    lappend report electrode_charge [list equation "Q = k / (1 - k) V_step tau / R_e + q_standby <= [expr {[rule electrode_charge]*1e15}] fC, q_standby = Cox W L (VDD - V_in,min - Vt) / 2" \
        inputs [format "k = %.3f, tau = %.2f us, standby gate %g / %g um" [dict get $w k] [expr {[dict get $w tau]*1e6}] \
            [dict get [rule switch] w] [dict get [rule switch] l]] \
        value [format "%.2f fC (guard settling %.2f, standby gate %.2f)" [expr {[dict get $w charge]*1e15}] \
            [expr {[dict get $w settling_charge]*1e15}] [expr {[dict get $w channel_charge]*1e15}]] \
        serves "wake_time (3 pA left in the electrode)"]

    set sizes {}
    foreach {cell devices} [list tracking_buffer $buffer bias $bias standby_gate $gate] {
        dict for {name entry} $devices {
            dict set sizes $cell/$name $entry
        }
    }

    set settle [expr {$c_guard/[dict get $worst gm_min]}]
    set settle_time [expr {$settle*log(max(1.0, $c_couple*$bound/($settle*$limit)))}]
    set predicted [dict create buffer [dict create \
        offset_3sigma [expr {3e3*[dict get $worst sigma]}] \
        offset_systematic [expr {1e3*[dict get $worst systematic]}] \
        wake_step [expr {1e3*$c_couple/($c_couple + $ce)*$sigma3}] \
        guard_settling [expr {$settle_time*1e6}] \
        bias_start [expr {[dict get $w t_bias]*1e6}] \
        slew [expr {[dict get $w t_slew]*1e6}] \
        guard_settling_electrode [expr {[dict get $w t_guard]*1e6}] \
        wake [expr {[dict get $w total]*1e6}] \
        electrode_charge [expr {[dict get $w charge]*1e15}] \
        idd_active [expr {$active*1e6}] \
        idd_standby [expr {$standby*1e9}] \
        unit_current [expr {$unit*1e9}]]]
    return [dict create sizes $sizes report $report predicted $predicted]
}
