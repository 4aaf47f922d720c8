# Channel buffer sizing of the guarded input

namespace eval ::ladis::size_channel {
    # Design rules. mux_resistance is the channel_mux's Ron limit, which
    # the load is seen through. error_limit bounds out minus pad. Its bulk
    # is the offset, a constant of each channel that a one-point calibration
    # of the channel removes, while the part that moves with the level (span
    # over the loop gain) must stay inside the settling band, which is
    # checked apart. The top sources are stacks of load_count devices on pb,
    # because their share of the offset falls as 1 / L. The bottom mirror
    # carries the signal, and a long mirror put a pole near 55 kHz on its
    # gate, so it stays one device of mirror_device. After slewing the loop
    # is linear once its error is within the input pair's linear range,
    # 2 / (gm/ID). phase_ratio puts the output pole at that multiple of the
    # unity-gain frequency; with the compensation into the cascodes' sources
    # the schematic cells as sized read 64 to 75 degrees at tt, ss and ff
    # (doc/channel_buffer.md). The bias cell delivers less than its sized
    # unit (147 to 153 nA of the 210 nA tail at tt in those runs), so the
    # Miller capacitors are sized on bias_shortfall of the unit. The output devices slew with their gates
    # driven to class_ab_drive, which is what the class-AB pair leaves of
    # the rail. weak_fraction is the part of the weak-inversion gm/ID that
    # the output devices keep at their quiescent current. The MIM density
    # and edge growth are the kit card's sw_cap_mim_ca and sw_cap_mim_dw.
    variable rules {
        mux_resistance      5e3
        error_limit         10e-3
        phase_ratio         1.2
        slew_share          0.1
        class_ab_drive      2.3
        weak_fraction       0.8
        tail_units          1.5
        top_fraction        0.95
        bias_fraction       0.125
        bias_branches       5
        mirror_length       10.0
        pair_length         10.0
        pair_width_max      400.0
        load_length         20.0
        load_count          2
        cascode_bias        {w 0.5 l 20}
        mirror_device       {w 2 l 20}
        bias_shortfall      0.7
        output_length       1.0
        class_ab_reference  {p 2.5 n 1.25}
        class_ab_pair       {p 2.0 n 1.0 l 2.0}
        reference_n_width   4.0
        reference_p_width   8.0
        mim_density         2e-15
        mim_growth          0.15
        mim_side_min        5.0
        processes           {tt ss ff}
    }
    variable nfet sky130_fd_pr__nfet_g5v0d10v5
    variable pfet sky130_fd_pr__pfet_g5v0d10v5
    variable mim sky130_fd_pr__cap_mim_m3_1
}

proc ::ladis::size_channel::rule {name} {
    variable rules
    return [dict get $rules $name]
}

proc ::ladis::size_channel::refuse {equation message} {
    return -code error -errorcode [list LADIS SIZE $equation] "equation $equation: $message"
}

proc ::ladis::size_channel::device {args} {
    return [::ladis::size_buffer::device {*}$args]
}

proc ::ladis::size_channel::capacitor {width length c0 c1} {
    variable mim
    return [dict create model $mim w $width l $length c0 $c0 c1 $c1]
}


proc ::ladis::size_channel::gmid {model process current width length} {
    return [::ladis::size_buffer::gmid $model $process 27 $current $width $length]
}

# lowest gm/ID of a device over the processes
proc ::ladis::size_channel::least_gmid {model current width length} {
    set least 1e9
    foreach process [rule processes] {
        set least [expr {min($least, [gmid $model $process $current $width $length])}]
    }
    return $least
}

# weak-inversion gm/ID, the table's value near its lowest density
proc ::ladis::size_channel::weak_gmid {model} {
    set least 1e9
    foreach process [rule processes] {
        set value [::ladis::tables::gmid [::ladis::size_buffer::short $model] $process 27 \
            [::ladis::size_buffer::rule table_length] 2e-10]
        set least [expr {min($least, $value)}]
    }
    return $least
}

# width on a 0.5 um grid that keeps gm/ID at least at target
proc ::ladis::size_channel::width_for_gmid {model current length target} {
    for {set width 0.5} {$width <= 400.0} {set width [expr {$width + 0.5}]} {
        if {[least_gmid $model $current $width $length] >= $target} {
            return $width
        }
    }
    return 400.0
}

# series length of a load stack
proc ::ladis::size_channel::load_stack {} {
    return [expr {[rule load_length]*[rule load_count]}]
}

# drive current of the weaker output device at the class-AB drive
proc ::ladis::size_channel::peak_current {nw pw} {
    variable nfet
    variable pfet
    set least 1e9
    foreach process [rule processes] {
        foreach model [list $nfet $pfet] width [list $nw $pw] {
            set current [::ladis::size_buffer::drive_current $model $process 27 [rule class_ab_drive] \
                $width [rule output_length]]
            set least [expr {min($least, $current)}]
        }
    }
    return $least
}

# MIM side for a capacitance, square plates
proc ::ladis::size_channel::mim_side {capacitance} {
    set side [expr {sqrt($capacitance/[rule mim_density]) - [rule mim_growth]}]
    return [expr {max([rule mim_side_min], ceil($side*10.0 - 1e-9)/10.0)}]
}

# Input-referred offset at one end of the range, where one pair carries the
# whole tail. Each matched pair adds 2 sigma(Vt)^2 (gm/gm1)^2.
proc ::ladis::size_channel::offset {design process} {
    variable nfet
    variable pfet
    dict with design {}
    set half [expr {$tail/2.0}]
    set worst 0.0
    foreach model [list $nfet $pfet] {
        set gm1 [expr {[gmid $model $process $half $pair_w [rule pair_length]]*$half}]
        set gm_top [expr {[gmid $pfet $process $top $top_w [load_stack]]*$top}]
        set mirror [expr {$top + $half}]
        set gm_mirror [expr {[gmid $nfet $process $mirror $mirror_w $mirror_l]*$mirror}]
        set s_pair [::ladis::size_buffer::sigma_vt $model $process 27 [expr {$pair_w*[rule pair_length]}]]
        set s_top [::ladis::size_buffer::sigma_vt $pfet $process 27 [expr {$top_w*[load_stack]}]]
        set s_mirror [::ladis::size_buffer::sigma_vt $nfet $process 27 [expr {$mirror_w*$mirror_l}]]
        set variance [expr {2.0*(pow($s_pair, 2) + pow($s_top*$gm_top/$gm1, 2) + pow($s_mirror*$gm_mirror/$gm1, 2))}]
        set worst [expr {max($worst, sqrt($variance))}]
    }
    return $worst
}

# Two-stage DC gain: the folded summing node (cascoded) against the output
proc ::ladis::size_channel::gain {design process} {
    variable nfet
    variable pfet
    dict with design {}
    set half [expr {$tail/2.0}]
    set tl [::ladis::size_buffer::rule table_length]
    set early_p [::ladis::tables::early pfet_g5v0d10v5 $process 27 $tl \
        [::ladis::size_buffer::equivalent_density $top $top_w [load_stack]]]
    set early_n [::ladis::tables::early nfet_g5v0d10v5 $process 27 $tl \
        [::ladis::size_buffer::equivalent_density $top $mirror_w $mirror_l]]
    set gm1 [expr {[least_gmid $pfet $half $pair_w [rule pair_length]]*$half}]
    set cascode [expr {$top - $half}]
    set gm_c [expr {[gmid $pfet $process $cascode 20.0 1.0]*$cascode}]
    set r1 [expr {$gm_c*($early_p/$top)*($early_n/$top)/2.0}]
    set out_early [::ladis::tables::early nfet_g5v0d10v5 $process 27 $tl \
        [::ladis::size_buffer::equivalent_density $quiescent $out_nw [rule output_length]]]
    set r2 [expr {$out_early/$quiescent/2.0}]
    set gm2 [expr {[gmid $nfet $process $quiescent $out_nw [rule output_length]]*$quiescent \
        + [gmid $pfet $process $quiescent $out_pw [rule output_length]]*$quiescent}]
    return [expr {$gm1*$r1*$gm2*$r2}]
}

proc ::ladis::size_channel::size {spec buffer} {
    variable nfet
    variable pfet
    set report {}
    set rail [dict get $spec rail]
    lassign [dict get $spec input_range] low high
    set span [expr {$high - $low}]
    set load [dict get $spec load_capacitance]
    lassign [dict get $spec settling_accuracy] lsb bits
    set band [expr {$lsb*$span/pow(2, $bits)}]
    set slot [dict get $spec slot_time]
    lassign [dict get $spec supply_current] active_limit standby_limit
    set unit [expr {[dict get $buffer predicted buffer unit_current]*1e-9}]
    set tracking [expr {[dict get $buffer predicted buffer idd_active]*1e-6}]

    # current left by the tracking buffer and the bias, whose share the
    # sign-off row track_active_current holds
    set share [expr {[::ladis::size_buffer::rule active_share]*$active_limit}]
    set available [expr {$active_limit - max($tracking, $share)}]
    if {$available <= 0} {
        refuse channel_current [format "the tracking buffer and bias take %.3g A of the %.3g A active current" \
            [expr {max($tracking, $share)}] $active_limit]
    }

    # mux RC, class-AB slewing, linear settling
    set rc [expr {[rule mux_resistance]*$load*log($span/$band)}]
    set tail [expr {[rule tail_units]*$unit}]
    set half [expr {$tail/2.0}]
    set pair_gmid [weak_gmid $pfet]
    set start [expr {2.0/$pair_gmid}]
    set out_nw 1.0
    set out_pw 2.0
    set quiescent 0.0
    for {set pass 0} {$pass < 200} {incr pass} {
        set slew [expr {$load*$span/[peak_current $out_nw $out_pw]}]
        set linear [expr {$slot - $rc - $slew}]
        if {$linear <= 0} {
            refuse slot_settling [format "the mux RC (%.3g s) and slewing (%.3g s) leave nothing of the %.3g s slot" $rc $slew $slot]
        }
        set tau [expr {$linear/log($start/$band)}]
        set unity [expr {1.0/(2.0*acos(-1)*$tau)}]

        # output pole against the unity-gain frequency
        set gm_out [expr {2.0*acos(-1)*[rule phase_ratio]*$unity*$load}]
        set weak_n [weak_gmid $nfet]
        set weak_p [weak_gmid $pfet]
        set quiescent [expr {$gm_out/([rule weak_fraction]*($weak_n + $weak_p))}]
        set need_nw [width_for_gmid $nfet $quiescent [rule output_length] [expr {[rule weak_fraction]*$weak_n}]]
        set need_pw [width_for_gmid $pfet $quiescent [rule output_length] [expr {[rule weak_fraction]*$weak_p}]]
        set grown 0
        if {$need_nw > $out_nw} {set out_nw $need_nw; set grown 1}
        if {$need_pw > $out_pw} {set out_pw $need_pw; set grown 1}
        if {$slew > [rule slew_share]*$slot} {
            set out_nw [expr {$out_nw + 0.5}]
            set out_pw [expr {$out_pw + 1.0}]
            set grown 1
        }
        if {!$grown} break
    }
    set branch [expr {[rule bias_fraction]*$unit}]
    set ratio [expr {$quiescent/$branch}]
    set out_pw [expr {max($out_pw, ceil($ratio*[dict get [rule class_ab_reference] p]*2.0)/2.0)}]
    set out_nw [expr {max($out_nw, ceil($ratio*[dict get [rule class_ab_reference] n]*2.0)/2.0)}]
    set slew [expr {$load*$span/[peak_current $out_nw $out_pw]}]
    if {$slew > [rule slew_share]*$slot} {
        refuse slot_settling [format "slewing takes %.3g s against %g of the slot" $slew [rule slew_share]]
    }
    lappend report channel_slewing [list equation "t_slew = C_L span / I_peak <= [rule slew_share] t_slot, I_peak of the weaker output device at Vgs = [rule class_ab_drive] V" \
        inputs [format "C_L = %.3g F, span = %.2f V, L = %.1f um, worst of %s" $load $span [rule output_length] [join [rule processes] /]] \
        value [format "%.3f us, nfet W = %.1f um, pfet W = %.1f um" [expr {$slew*1e6}] $out_nw $out_pw] \
        serves "channel_settle (charge of the load)"]
    lappend report channel_settling [list equation "t_rc + t_slew + tau ln(V_lin / band) <= t_slot, t_rc = R_mux C_L ln(span / band), V_lin = 2 / (gm/ID) of the input pair" \
        inputs [format "R_mux = %.0f kOhm, band = %.0f uV, V_lin = %.1f mV, t_slot = %g s" \
            [expr {[rule mux_resistance]*1e-3}] [expr {$band*1e6}] [expr {$start*1e3}] $slot] \
        value [format "t_rc = %.3f us, tau <= %.3f us, f_u >= %.0f kHz" [expr {$rc*1e6}] [expr {$tau*1e6}] [expr {$unity*1e-3}]] \
        serves "channel_settle"]
    lappend report channel_output_pole [list equation "gm_out = 2 pi [rule phase_ratio] f_u C_L, I_q = gm_out / ([rule weak_fraction] (gm/ID_n + gm/ID_p) in weak inversion)" \
        inputs [format "f_u = %.0f kHz, C_L = %.3g F" [expr {$unity*1e-3}] $load] \
        value [format "gm_out = %.2f uS, I_q = %.0f nA" [expr {$gm_out*1e6}] [expr {$quiescent*1e9}]] \
        serves "channel_phase_margin"]

    # loads, then input pairs from the error limit
    set top [expr {[rule top_fraction]*$tail}]
    set top_w [expr {round([rule reference_p_width]*$top/$unit*[load_stack]/[rule mirror_length]*2.0)/2.0}]
    set mirror_w [dict get [rule mirror_device] w]
    set mirror_l [dict get [rule mirror_device] l]
    set pair_w 10.0
    set design [dict create tail $tail top $top top_w $top_w mirror_w $mirror_w mirror_l $mirror_l pair_w $pair_w \
        quiescent $quiescent out_nw $out_nw out_pw $out_pw]
    while 1 {
        dict set design pair_w $pair_w
        set sigma 0.0
        set gain 1e12
        foreach process [rule processes] {
            set sigma [expr {max($sigma, [offset $design $process])}]
            set gain [expr {min($gain, [gain $design $process])}]
        }
        set systematic [expr {$span/$gain}]
        if {3.0*$sigma + $systematic <= [rule error_limit]} break
        if {$pair_w >= [rule pair_width_max]} {
            refuse channel_error [format "3 sigma %.3f mV + %.3f mV over the %.1f mV limit at W = %.0f um" \
                [expr {3e3*$sigma}] [expr {1e3*$systematic}] [expr {1e3*[rule error_limit]}] $pair_w]
        }
        set pair_w [expr {$pair_w + 2.0}]
    }
    lappend report channel_error [list equation "3 sigma_os + span / A <= [expr {[rule error_limit]*1e3}] mV, sigma_os^2 = 2 sigma(Vt)^2 of the pair + 2 (sigma(Vt) gm / gm1)^2 of the top sources and the mirror" \
        inputs [format "one pair carrying the tail, L = %.0f um, top sources %d x %.0f um in series on pb, mirror %g / %g um, A from the Early table" \
            [rule pair_length] [rule load_count] [rule load_length] $mirror_w $mirror_l] \
        value [format "pair W = %.0f um, 3 sigma = %.3f mV, A = %.3g, span / A = %.4f mV" \
            $pair_w [expr {3e3*$sigma}] $gain [expr {1e3*$systematic}]] \
        serves "channel_error (out minus pad)"]

    # Miller capacitors from the input pair's gm at one end of the range
    set delivered [expr {[rule bias_shortfall]*$half}]
    set gm1 1e9
    foreach model [list $nfet $pfet] {
        set gm1 [expr {min($gm1, [least_gmid $model $delivered $pair_w [rule pair_length]]*$delivered)}]
    }
    set miller [expr {$gm1/(2.0*acos(-1)*$unity)/2.0}]
    set side [mim_side $miller]
    set drawn [expr {[rule mim_density]*pow($side + [rule mim_growth], 2)}]
    set unity_drawn [expr {$gm1/(2.0*acos(-1)*2.0*$drawn)}]
    set settle [expr {$rc + $slew + log($start/$band)/(2.0*acos(-1)*$unity_drawn)}]
    lappend report channel_compensation [list equation "C_m = gm1 / (2 pi f_u) / 2, one capacitor from out into each cascode's source" \
        inputs [format "gm1 = %.2f uS at %g of I_tail / 2, %.0f nA, f_u = %.0f kHz, MIM %.0f fF/um2" \
            [expr {$gm1*1e6}] [rule bias_shortfall] [expr {$delivered*1e9}] [expr {$unity*1e-3}] [expr {[rule mim_density]*1e15}]] \
        value [format "C_m = %.3f pF each, %.1f x %.1f um, %.3f pF drawn, settling %.2f us" [expr {$miller*1e12}] $side $side \
            [expr {$drawn*1e12}] [expr {$settle*1e6}]] \
        serves "channel_phase_margin and channel_settle"]

    # supply
    set bias [expr {[rule bias_branches]*[rule bias_fraction]*$unit}]
    set supply [expr {$tail + 2.0*$top + $bias + $quiescent}]
    if {$supply > $available} {
        refuse channel_current [format "I = %.3g A over the %.3g A that the tracking buffer and bias leave" $supply $available]
    }
    lappend report channel_current [list equation "I = I_tail + 2 I_top + bias branches + I_q <= I_active - max(I_tracking, [::ladis::size_buffer::rule active_share] I_active)" \
        inputs [format "I_u = %.0f nA, I_tail = %.0f nA, I_top = %.0f nA, %d bias branches of %.0f nA, I_q = %.0f nA, I_tracking = %.3g A" \
            [expr {$unit*1e9}] [expr {$tail*1e9}] [expr {$top*1e9}] [rule bias_branches] [expr {[rule bias_fraction]*$unit*1e9}] \
            [expr {$quiescent*1e9}] $tracking] \
        value [format "%.3g A of %.3g A" $supply $available] serves "channel_active_current"]

    # devices
    set ml [rule mirror_length]
    set ll [rule load_length]
    set ol [rule output_length]
    set rn [rule reference_n_width]
    set rp [rule reference_p_width]
    set fraction [rule bias_fraction]

    set ab [rule class_ab_pair]
    set ab_pw [dict get $ab p]
    set ab_nw [dict get $ab n]
    set ab_l [dict get $ab l]
    set pair_nf [::ladis::size_buffer::fingers $pair_w]
    set out_nnf [::ladis::size_buffer::fingers $out_nw]
    set out_pnf [::ladis::size_buffer::fingers $out_pw]
    set tail_w [expr {$rp*[rule tail_units]}]
    set cell [dict create \
        MPT [device $pfet $tail_w $ml tp pb vdd vdd] \
        MPS [device $pfet 4 2 sw vref tp vdd] \
        MNS1 [device $nfet 4 $ml sw sw vss vss] \
        MNS2 [device $nfet 4 $ml tn sw vss vss] \
        MN1 [device $nfet $pair_w [rule pair_length] tb inp tn vss $pair_nf] \
        MN2 [device $nfet $pair_w [rule pair_length] ta fb tn vss $pair_nf] \
        MP1 [device $pfet $pair_w [rule pair_length] bb inp tp vdd $pair_nf] \
        MP2 [device $pfet $pair_w [rule pair_length] ba fb tp vdd $pair_nf] \
        MP5 [device $pfet 20 1 la vcp ta vdd] \
        MP6 [device $pfet 20 1 gp vcp tb vdd] \
        MN5 [device $nfet 10 1 ma vcn ba vss] \
        MN6 [device $nfet 10 1 gn vcn bb vss] \
        MPF [device $pfet $ab_pw $ab_l la vabp ma vdd] \
        MNF [device $nfet $ab_nw $ab_l ma vabn la vss] \
        MPA [device $pfet $ab_pw $ab_l gp vabp gn vdd] \
        MNA [device $nfet $ab_nw $ab_l gn vabn gp vss] \
        MPO [device $pfet $out_pw $ol out gp vdd vdd $out_pnf] \
        MNO [device $nfet $out_nw $ol out gn vss vss $out_nnf] \
        CCP [capacitor $side $side out tb] \
        CCN [capacitor $side $side out bb] \
        MRP1 [device $pfet [expr {round(20.0*$out_pw/$ratio)/20.0}] $ol r1 r1 vdd vdd] \
        MRP2 [device $pfet [dict get $ab p] $ab_l vabp vabp r1 vdd] \
        MRPS [device $nfet [expr {$rn*$fraction}] $ml vabp nb vss vss] \
        MRN1 [device $nfet [expr {round(20.0*$out_nw/$ratio)/20.0}] $ol r2 r2 vss vss] \
        MRN2 [device $nfet [dict get $ab n] $ab_l vabn vabn r2 vss] \
        MRNS [device $pfet [expr {$rp*$fraction}] $ml vabn pb vdd vdd] \
        MCPS [device $nfet [expr {$rn*$fraction}] $ml vcp nb vss vss] \
        MCNS [device $pfet [expr {$rp*$fraction}] $ml vcn pb vdd vdd] \
        MVR1 [device $nfet 4 2 r3 r3 vss vss] \
        MVR2 [device $nfet 4 2 vref vref r3 vss] \
        MVRS [device $pfet [expr {$rp*$fraction}] $ml vref pb vdd vdd] \
        MSP [device $pfet 1 0.5 gp en vdd vdd] \
        MSN [device $nfet 1 0.5 gn en_b vss vss]]
    set cascode_bias [rule cascode_bias]
    dict set cell MCP [device $pfet [dict get $cascode_bias w] [dict get $cascode_bias l] vcp vcp vdd vdd]
    dict set cell MCN [device $nfet [dict get $cascode_bias w] [dict get $cascode_bias l] vcn vcn vss vss]
    set count [rule load_count]
    dict set cell MN3 [device $nfet $mirror_w $mirror_l ba ma vss vss]
    dict set cell MN4 [device $nfet $mirror_w $mirror_l bb ma vss vss]
    foreach {prefix model width top gate bottom} [list MP3 $pfet $top_w ta pb vdd MP4 $pfet $top_w tb pb vdd] {
        set body [expr {$model eq $pfet ? "vdd" : "vss"}]
        set cell [dict merge $cell [::ladis::size_buffer::stack $prefix $model $width $top $gate $bottom $body $count $ll]]
    }
    lappend report channel_buffer [list equation "complementary pairs with the p tail switched to the n pair above vref, folded into cascodes, class-AB output with Miller capacitors into the cascodes' sources; the output pair's quiescent current mirrors a bias branch through the class-AB references" \
        inputs [format "I_q / I_branch = %.2f" $ratio] \
        value [format "pairs %.0f / %.0f um, tail W = %.0f um, top sources %.1f / %.0f um, mirror %.1f / %.0f um, output p %.1f / %.0f um and n %.1f / %.0f um" \
            $pair_w [rule pair_length] $tail_w $top_w [load_stack] $mirror_w $mirror_l $out_pw $ol $out_nw $ol] \
        serves "channel buffer devices"]

    set sizes {}
    dict for {name entry} $cell {
        dict set sizes channel_buffer/$name $entry
    }
    set predicted [dict create channel [dict create \
        settle [expr {$settle*1e6}] \
        unity_gain [expr {$unity_drawn*1e-3}] \
        error_3sigma [expr {3e3*$sigma}] \
        error_systematic [expr {1e3*$systematic}] \
        idd_active [expr {$supply*1e6}] \
        quiescent [expr {$quiescent*1e9}]]]
    return [dict create sizes $sizes report $report predicted $predicted]
}
