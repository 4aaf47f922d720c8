package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root ladis characterise.tcl]
source [file join $root ladis tables.tcl]

set ::ladis::tables::dir [file join $root char]
set scratch [file join $root build char fet_test]
file mkdir $scratch

# Card values from continuous/models_fet.spice of sky130A, bin 21 of
# nhv_model and phv_model (W 7 to 15 um, L 0.5 to 0.6 um), the bin that
# ngspice's show gives for W = 10, L = 0.5. The kit's scale of 1e-6 makes
# the instance's w and l um, while the cards work in metres. With binunit 2
# a binned parameter is P + PL/Leff + PW/Weff + PP/(Leff*Weff). The diffusion
# sheet (swx_nrds, A/W + B) and nrs = nrd = 0.14/W come from the subcircuits,
# with W in um.
set fet_card {
    nfet_g5v0d10v5 {
        lint 7.6507e-8 wint 2.1346e-8 toxe 1.16e-8 epsrox 3.9 tnom 30
        u0 {2.12034e-2 1.012644e-8 3.263284e-8 -1.458642e-14}
        ute {-1.068402 -7.987541e-8 0 0}
        ua {-1.220513e-10 -1.169448e-17 -1.332404e-16 5.955659e-23}
        ub {-2.169597e-18 1.853149e-24 5.092168e-24 -2.276128e-30}
        uc {6.6204e-11 0 0 0}
        rdsw 724.62 prwg 0.048 sheet {89.1 443.5} nrs 0.14
    }
    pfet_g5v0d10v5 {
        lint 4.5375e-8 wint 1.2277e-8 toxe 1.175e-8 epsrox 3.9 tnom 30
        u0 {1.10187e-2 4.152256e-9 4.558798e-8 -2.321568e-14}
        ute {-1.919334 2.238329e-7 0 0}
        ua {3.12154e-9 -3.940357e-16 -4.216314e-17 2.147158e-23}
        ub {-3.876447e-18 1.887528e-24 9.047059e-24 -4.607215e-30}
        uc {9.057452e-12 -5.868216e-18 0 0}
        rdsw 788.47 prwg 0 sheet {361 1489} nrs 0.14
    }
}

# sw_mm_vth0_* of continuous/models_global.spice, with mismatch_factor 1
set mismatch {nfet_g5v0d10v5 8.2e-3 pfet_g5v0d10v5 1.2e-2}

# Card values from continuous/models_diodes.spice, with sw_nsd_pw_cj and
# sw_psd_nw_cj of continuous/parameters_fet_tt.spice. The card takes cj
# times 1e-12 (F/um2) and cjsw times 1e-6 and sw_*_cj over reference (F/um).
set diode_card {
    diode_pw2nd_05v5 {cj 0.00135 reference 1.35e-3 cjsw 3.6001e-11 mj 0.44 pb 0.729 mjsw 0.0009 php 0.2}
    diode_pd2nw_05v5 {cj 0.0007408 reference 7.3802e-4 cjsw 9.88e-11 mj 0.34629 pb 0.6587 mjsw 0.29781 php 0.7418}
}

set epsilon0 8.8541878e-12

proc relative {value reference} {
    return [expr {abs($value - $reference)/abs($reference)}]
}

proc polarity {model} {
    return [expr {[string match n* $model] ? 1 : -1}]
}

proc device {model instance} {
    return "@m.$instance.msky130_fd_pr__$model"
}

# second simulations

# Writes and runs one deck on the kit's tt section at 27 C in its own
# folder and returns the folder. A failed or unfinished run is an error.
proc simulate {name title netlist control} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    set out [open [file join $folder .spiceinit] w]
    puts $out "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $out
    set lines [list "* $title" ".lib [::ladis::characterise::lib_path] tt" ".temp 27" ""]
    lappend lines {*}$netlist "" ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=15"
    lappend lines {*}$control "echo ladis run complete" "quit" ".endc" ".end"
    set out [open [file join $folder deck.spice] w]
    puts $out [join $lines \n]
    close $out
    ::ladis::characterise::run_decks [list $folder] 1
    ::ladis::characterise::check_log $folder
    return $folder
}

# One operating point of a measured vector list, as a dict.
proc read_point {folder file names} {
    set data [::ladis::characterise::read_data $folder $file $names 1]
    set point {}
    foreach name $names {
        dict set point $name [lindex [dict get $data $name] 0]
    }
    return $point
}

# Linear-region sweeps at |Vds| = 0.1 V (W 10, L 1) and the operating points
# of the Ron inputs (W 10, L 0.5). The gate sweep of one device leaves the
# other device's gate at 0 V, which turns it off.
set vt_vds 0.1
set ron_inputs {nfet_g5v0d10v5 0.5 pfet_g5v0d10v5 2.8}
set ron_vds 0.01
set rail 3.3
set gate_step 0.001

proc linear_run {} {
    global linear_folder vt_vds ron_inputs ron_vds rail gate_step
    if {[info exists linear_folder]} {
        return $linear_folder
    }
    set netlist {}
    set control {op}
    set vectors {}
    foreach {model input} $ron_inputs {
        set tag [string index $model 0]
        if {$tag eq "n"} {
            set gate $rail
            set bulk 0
        } else {
            set gate 0
            set bulk $rail
        }
        lappend netlist "vron_s_$tag ron_s_$tag 0 dc [format %.6g [expr {$input - $ron_vds/2}]]" \
            "vron_d_$tag ron_d_$tag 0 dc [format %.6g [expr {$input + $ron_vds/2}]]" \
            "vron_g_$tag ron_g_$tag 0 dc $gate" "vron_b_$tag ron_b_$tag 0 dc $bulk" \
            "xron_$tag ron_d_$tag ron_g_$tag ron_s_$tag ron_b_$tag sky130_fd_pr__$model w=10 l=0.5"
        lappend control "let vth_$tag = [device $model xron_$tag]\[vth\]"
        lappend vectors vth_$tag
    }
    lappend control "wrdata ron_op.txt [join $vectors]"
    foreach model {nfet_g5v0d10v5 pfet_g5v0d10v5} {
        set tag [string index $model 0]
        set sign [polarity $model]
        lappend netlist "vvt_g_$tag vt_g_$tag 0 dc 0" "vvt_d_$tag vt_d_$tag 0 dc [expr {$sign*$vt_vds}]" \
            "xvt_$tag vt_d_$tag vt_g_$tag 0 0 sky130_fd_pr__$model w=10 l=1"
        lappend control "dc vvt_g_$tag 0 [expr {$sign*$rail}] [expr {$sign*$gate_step}]" \
            "wrdata vt_$model.txt i(vvt_d_$tag)"
    }
    set linear_folder [simulate linear "ladis check of the fet tables, linear region" $netlist $control]
    return $linear_folder
}

# gm, gds and ID of each device at the table's Vgs for 1e-8 A/um, W 10, L 1
set gmid_density 1e-8
set gmid_vds 1.65

proc gmid_run {} {
    global gmid_folder gmid_density gmid_vds
    if {[info exists gmid_folder]} {
        return $gmid_folder
    }
    set netlist {}
    set control {op}
    set vectors {}
    foreach model {nfet_g5v0d10v5 pfet_g5v0d10v5} {
        set tag [string index $model 0]
        set sign [polarity $model]
        set vgs [::ladis::tables::vgs $model tt 27 1 $gmid_density]
        lappend netlist "vgmid_g_$tag gmid_g_$tag 0 dc [expr {$sign*$vgs}]" \
            "vgmid_d_$tag gmid_d_$tag 0 dc [expr {$sign*$gmid_vds}]" \
            "xgmid_$tag gmid_d_$tag gmid_g_$tag 0 0 sky130_fd_pr__$model w=10 l=1"
        lappend control "let gm_$tag = [device $model xgmid_$tag]\[gm\]" \
            "let gds_$tag = [device $model xgmid_$tag]\[gds\]" \
            "let id_$tag = [device $model xgmid_$tag]\[id\]"
        lappend vectors gm_$tag gds_$tag id_$tag
    }
    lappend control "wrdata gmid_op.txt [join $vectors]"
    set gmid_folder [simulate gmid "ladis check of the fet tables, gm/ID" $netlist $control]
    return $gmid_folder
}

# hand calculations

proc binned {card name leff weff} {
    lassign [dict get $card $name] base by_length by_width by_area
    return [expr {$base + $by_length/$leff + $by_width/$weff + $by_area/($leff*$weff)}]
}

# Ron of the linear region from the card, at gate overdrive OVERDRIVE and
# source-bulk reverse bias VSB. The channel has the card's mobility with its
# mobmod 0 degradation, in series with rdsw and the two diffusion ends.
# Without the degradation and the series terms the value is half the
# simulated one. The terms left out (charge centroid, velocity saturation,
# prwb and the temperature terms of ua, ub and uc) leave it 3 to 5 % low.
proc card_ron {model width length overdrive vth vsb temp} {
    set card [dict get $::fet_card $model]
    set leff [expr {$length*1e-6 - 2*[dict get $card lint]}]
    set weff [expr {$width*1e-6 - 2*[dict get $card wint]}]
    set toxe [dict get $card toxe]
    set cox [expr {[dict get $card epsrox]*$::epsilon0/$toxe}]

    # The card is fitted at tnom 30 C, so u0 takes the (T/Tnom)^ute factor.
    set ratio [expr {($temp + 273.15)/([dict get $card tnom] + 273.15)}]
    set u0 [expr {[binned $card u0 $leff $weff]*pow($ratio, [binned $card ute $leff $weff])}]
    set field [expr {($overdrive + 2*$vth)/$toxe}]
    set degradation [expr {1.0 + ([binned $card ua $leff $weff] - [binned $card uc $leff $weff]*$vsb)*$field
        + [binned $card ub $leff $weff]*$field*$field}]
    set channel [expr {$degradation/($u0*$cox*$weff/$leff*$overdrive)}]

    set rds [expr {[dict get $card rdsw]/(1.0 + [dict get $card prwg]*$overdrive)/$width}]
    lassign [dict get $card sheet] per_width sheet
    set ends [expr {2*($per_width/$width + $sheet)*[dict get $card nrs]/$width}]
    return [expr {$channel + $rds + $ends}]
}

# Junction capacitance per area (F/um2) and per perimeter (F/um) at reverse bias.
proc card_cj {model bias} {
    set c [dict get $::diode_card $model]
    set scale [expr {[dict get $c cj]/[dict get $c reference]}]
    set area [expr {[dict get $c cj]*1e-12/pow(1.0 + $bias/[dict get $c pb], [dict get $c mj])}]
    set perim [expr {[dict get $c cjsw]*1e-6*$scale/pow(1.0 + $bias/[dict get $c php], [dict get $c mjsw])}]
    return [list $area $perim]
}

proc cj_entry {model bias} {
    set entries [dict get [::ladis::tables::table $model] points {tt 27} cj]
    foreach entry $entries {
        if {[llength $entry] == 3 && abs([lindex $entry 0] - $bias) < 1e-9} {
            return [lrange $entry 1 2]
        }
    }
    error "no cj entry at $bias V for $model at tt 27 C"
}

proc max_gm_vt {folder model} {
    global vt_vds rail gate_step
    set tag [string index $model 0]
    set rows [expr {round($rail/$gate_step) + 1}]
    set data [::ladis::characterise::read_data $folder vt_$model.txt [list i(vvt_d_$tag)] $rows]
    set gates {}
    foreach value [dict get $data scale] {
        lappend gates [expr {abs($value)}]
    }
    set currents {}
    foreach value [dict get $data i(vvt_d_$tag)] {
        lappend currents [expr {abs($value)}]
    }
    set best 0.0
    set at {}
    for {set k 1} {$k < [llength $gates] - 1} {incr k} {
        set gm [expr {([lindex $currents $k+1] - [lindex $currents $k-1])
            /([lindex $gates $k+1] - [lindex $gates $k-1])}]
        if {$gm > $best} {
            set best $gm
            set at $k
        }
    }
    if {$at eq "" || $at == [llength $gates] - 2} {
        error "$model: no gm peak inside the sweep"
    }
    return [expr {[lindex $gates $at] - [lindex $currents $at]/$best - $vt_vds/2}]
}

# comparisons at tt 27 C

foreach model {nfet_g5v0d10v5 pfet_g5v0d10v5} {
    test characterise-fet-gmid-$model "gm/ID at 1e-8 A/um, L 1 against gm/ID of an op at the table's Vgs" -body {
        set tag [string index $model 0]
        set point [read_point [gmid_run] gmid_op.txt [list gm_$tag id_$tag]]
        set simulated [expr {[dict get $point gm_$tag]/abs([dict get $point id_$tag])}]
        set table [::ladis::tables::gmid $model tt 27 1 $gmid_density]
        set error [relative $table $simulated]
        expr {$error < 0.03 ? "ok" : "table $table 1/V, op $simulated 1/V"}
    } -result ok

    # 5 % of the current is about 3 mV of Vgs at this gm/ID.
    test characterise-fet-vgs-$model "ID of the op at the table's Vgs for 1e-8 A/um is 1e-8 A/um times W" -body {
        set tag [string index $model 0]
        set current [expr {abs([dict get [read_point [gmid_run] gmid_op.txt [list id_$tag]] id_$tag])}]
        set error [relative $current [expr {$gmid_density*10}]]
        expr {$error < 0.05 ? "ok" : "op $current A"}
    } -result ok

    # The table takes gds as a difference of the source current between 1.6
    # and 1.7 V, and the op gives the model's own derivative at 1.65 V.
    test characterise-fet-early-$model "Early voltage at 1e-8 A/um, L 1 against ID/gds of an op at the table's Vgs" -body {
        set tag [string index $model 0]
        set point [read_point [gmid_run] gmid_op.txt [list gds_$tag id_$tag]]
        set simulated [expr {abs([dict get $point id_$tag])/[dict get $point gds_$tag]}]
        set table [::ladis::tables::early $model tt 27 1 $gmid_density]
        set error [relative $table $simulated]
        expr {$error < 0.10 ? "ok" : "table $table V, op $simulated V"}
    } -result ok

    # 10 %, because the table's constant 1e-7 A*W/L sits near the knee while
    # the max-gm line extrapolates strong inversion, 3 to 5 % away.
    test characterise-fet-vt-$model "Vt of W 10, L 1 against the max-gm extrapolation at |Vds| 0.1 V" -body {
        set extrapolated [max_gm_vt [linear_run] $model]
        set table [::ladis::tables::vt $model tt 27 10 1]
        set error [relative $table $extrapolated]
        expr {$error < 0.10 ? "ok" : "table $table V, max-gm $extrapolated V"}
    } -result ok

    # Vt is the model's vth in an op at the table's bias, so the body effect
    # of the 0.5 V source-bulk bias is included.
    test characterise-fet-ron-$model "Ron of W 10, L 0.5 against the card's mobility, rdsw and diffusion" -body {
        set tag [string index $model 0]
        set input [dict get $ron_inputs $model]
        set vth [expr {abs([dict get [read_point [linear_run] ron_op.txt [list vth_$tag]] vth_$tag])}]
        if {$tag eq "n"} {
            set overdrive [expr {$rail - $input - $vth}]
            set vsb [expr {$input - $ron_vds/2}]
        } else {
            set overdrive [expr {$input - $vth}]
            set vsb [expr {$rail - $input - $ron_vds/2}]
        }
        set hand [card_ron $model 10 0.5 $overdrive $vth $vsb 27]
        set table [::ladis::tables::ron $model tt 27 $rail 10 $input]
        set error [relative $table $hand]
        expr {$error < 0.08 ? "ok" : "table $table Ohm, card $hand Ohm"}
    } -result ok

    # The sigma of 40 samples has a standard error of about 11 %, and the
    # pfet's 1 x 0.5 draws of seed 1 come out 38 % above the card. Each size
    # must lie between 0.75 and 1.5 times the card, which still refuses half
    # and double of every entry. The rms ratio over all sizes has a standard
    # error of about 5 % and must lie within 20 %, which also refuses the
    # other device's term (a factor 1.46).
    test characterise-fet-sigma-$model "sigma(Vt) of each size against sw_mm_vth0/sqrt(W*L)" -body {
        set misses {}
        set sizes [dict get [::ladis::tables::table $model] sizes]
        if {[llength $sizes] == 0} {
            error "$model has no mismatch sizes"
        }
        set squares 0.0
        foreach size $sizes {
            lassign $size width length
            set area [expr {$width*$length}]
            set card [expr {[dict get $mismatch $model]/sqrt($area)}]
            set table [::ladis::tables::sigma_vt $model tt 27 $area]
            set ratio [expr {$table/$card}]
            if {!($ratio > 0.75 && $ratio < 1.5)} {
                lappend misses "$width x $length: table $table V, card $card V"
            }
            set squares [expr {$squares + $ratio**2}]
        }
        set rms [expr {sqrt($squares/[llength $sizes])}]
        if {abs($rms - 1.0) > 0.20} {
            lappend misses "rms ratio [format %.3f $rms] over the sizes"
        }
        set misses
    } -result {}
}

# ngspice applies cta, ctp, tpb and tphp from its tnom of 27 C, not from
# the card's tref of 30 C, so the card values hold as they stand at 27 C.
# From 30 C they would move the capacitance by less than 0.4 %.
foreach model {diode_pw2nd_05v5 diode_pd2nw_05v5} {
    test characterise-fet-cj-$model "cj per area and perimeter at 0 and 3.3 V reverse against the card" -body {
        set misses {}
        foreach bias {0 3.3} {
            lassign [cj_entry $model $bias] area perim
            lassign [card_cj $model $bias] card_area card_perim
            if {[relative $area $card_area] > 0.10} {
                lappend misses "$bias V: $area F/um2 against $card_area F/um2"
            }
            if {[relative $perim $card_perim] > 0.10} {
                lappend misses "$bias V: $perim F/um against $card_perim F/um"
            }
        }
        set misses
    } -result {}
}

cleanupTests
