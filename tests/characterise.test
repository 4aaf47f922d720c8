package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root ladis characterise.tcl]
source [file join $root ladis tables.tcl]

set ::ladis::tables::dir [file join $root char]
set scratch [file join $root build char test]
file mkdir $scratch

# Card values from continuous/models_diodes.spice and models_resistors.spice
# of sky130A. Note that the cards leave ns out, and ngspice then scales the
# sidewall current with an emission coefficient of 1 in its temperature law
# while the bias law uses n for both terms.
set card {
    diode_pw2nd_05v5 {js 2.75e-15 jsw 6e-16 n 1.2928 eg 1.05 xti 2 tref 30 rs_int 981}
    diode_pd2nw_05v5 {js 2.1483e-17 jsw 8.04e-16 n 1.3632 eg 1.05 xti 5.2 tref 30 rs_int 600}
}
set resistor_card {rsh 325.0 tc1 0.514e-3 tc2 0.122e-5 tnom 30 head 345.8312 extension 0.247 head_widening 0.1558 dw -0.001}

proc card_saturation {model temp area perim} {
    set c [dict get $::card $model]
    set t [expr {$temp + 273.15}]
    set tnom [expr {[dict get $c tref] + 273.15}]
    set vt [expr {8.6173303e-5*$t}]
    set total 0.0
    foreach {key size emission} [list js $area [dict get $c n] jsw $perim 1.0] {
        set factor [expr {exp(($t/$tnom - 1.0)*[dict get $c eg]/($emission*$vt))
            * pow($t/$tnom, [dict get $c xti]/$emission)}]
        set total [expr {$total + [dict get $c $key]*$size*$factor}]
    }
    return $total
}

proc card_resistance {width length temp} {
    set c $::resistor_card
    set dt [expr {$temp - [dict get $c tnom]}]
    set weff [expr {$width + [dict get $c dw] - 0.0672*max(0.69 - $width, 0.0)}]
    set body [expr {[dict get $c rsh]*(1.0 + [dict get $c tc1]*$dt + [dict get $c tc2]*$dt*$dt)
        *($length + [dict get $c extension])/$weff}]
    set head [expr {[dict get $c head]/($weff + [dict get $c head_widening])}]
    return [expr {$body + $head}]
}

proc relative {value reference} {
    return [expr {abs($value - $reference)/abs($reference)}]
}

# hand calculations against the committed tables

foreach model {diode_pw2nd_05v5 diode_pd2nw_05v5} {
    test characterise-is-$model "Is of 2000 um2 and 180 um at tt 27 C against the card" -body {
        set d [::ladis::tables::diode $model tt 27]
        set table [expr {[dict get $d js]*2000 + [dict get $d jsw]*180}]
        set error [relative $table [card_saturation $model 27 2000 180]]
        expr {$error < 0.10 ? "ok" : "off by [format %.3g $error]"}
    } -result ok

    test characterise-rs-$model "rs at tt 27 C against the card's rs_int" -body {
        set rs [dict get [::ladis::tables::diode $model tt 27] rs]
        set error [relative $rs [dict get $card $model rs_int]]
        expr {$error < 0.20 ? "ok" : "rs $rs"}
    } -result ok

    test characterise-vf-$model "swept Vf of the reference diode at tt 27 C against n*Vt*ln(I/Is)+I*rs" -body {
        set reference [::ladis::tables::reference $model]
        set area [dict get $reference area]
        set perim [dict get $reference perim]
        set saturation [card_saturation $model 27 $area $perim]
        set n [dict get $card $model n]
        set vt [expr {8.6173303e-5*300.15}]
        set misses {}
        foreach density {1e-06 0.00125} {
            set current [expr {$density*$area}]
            set hand [expr {$n*$vt*log($current/$saturation) + $current*[dict get $card $model rs_int]/$area}]
            set swept [::ladis::tables::vf_curve $model tt 27 $density]
            if {abs($swept - $hand) > 0.010} {
                lappend misses "$density A/um2: $swept V against $hand V"
            }
        }
        set misses
    } -result {}
}

test characterise-resistor "res_high_po 2.85 and 0.35 um at tt 27 C against rho*L/W + 2*end of the card" -body {
    set misses {}
    foreach {width length} {2.85 50 0.35 20} {
        set r [::ladis::tables::resistor $width tt 27]
        set table [expr {[dict get $r sheet]*$length/$width + 2*[dict get $r end]}]
        set error [relative $table [card_resistance $width $length 27]]
        if {$error >= 0.05} {
            lappend misses "$width x $length off by $error"
        }
    }
    set misses
} -result {}

test characterise-resistor-tc "tc of the sheet at tt against the card's tc1" -body {
    set tc [dict get [::ladis::tables::resistor 2.85 tt 27] tc]
    expr {abs($tc - 0.514e-3 - 2*0.122e-5*(27 - 30)) < 0.1e-3 ? "ok" : "tc $tc"}
} -result ok

# determinism and the committed table

test characterise-rerun "two runs of the tt 27 C deck give the same files and table text" -body {
    set folders {}
    foreach name {rerun_1 rerun_2} {
        set folder [file join $scratch $name]
        ::ladis::characterise::write_run $folder tt 27 diodes
        lappend folders $folder
    }
    ::ladis::characterise::run_decks $folders 2
    set texts {}
    foreach folder $folders {
        set text ""
        foreach file {deck.spice op.txt fwd_diode_pw2nd_05v5.txt fwd_diode_pd2nw_05v5.txt cap.txt} {
            set in [open [file join $folder $file]]
            append text [read $in]
            close $in
        }
        set result [::ladis::characterise::reduce_run $folder 1 27]
        foreach model {diode_pw2nd_05v5 diode_pd2nw_05v5} {
            append text [::ladis::characterise::diode_point_text [dict get $result $model]]
        }
        lappend texts $text
    }
    expr {[lindex $texts 0] eq [lindex $texts 1] ? "same" : "different"}
} -result same

test characterise-committed "the rerun's tt 27 C points are the committed ones" -body {
    set folder [file join $scratch rerun_1]
    if {![file exists [file join $folder ngspice.log]]} {
        ::ladis::characterise::write_run $folder tt 27 diodes
        ::ladis::characterise::run_decks [list $folder] 1
    }
    set result [::ladis::characterise::reduce_run $folder 1 27]
    set stale {}
    foreach model {diode_pw2nd_05v5 diode_pd2nw_05v5} {
        set in [open [file join $root char $model.tcl]]
        set committed [read $in]
        close $in
        set line "    {tt 27} \{[::ladis::characterise::diode_point_text [dict get $result $model]]\}"
        if {[string first $line $committed] < 0} {
            lappend stale $model
        }
    }
    set stale
} -result {}

test characterise-fet-committed "rerun tt 27 C transistor and mismatch points are the committed ones" -body {
    set folders {}
    foreach kind {fet mm} {
        set folder [file join $scratch rerun_$kind]
        ::ladis::characterise::write_run $folder tt 27 $kind
        lappend folders $folder
    }
    ::ladis::characterise::run_decks $folders 2
    set result [::ladis::characterise::reduce_fet [lindex $folders 0]]
    dict for {model sigma} [::ladis::characterise::reduce_mismatch [lindex $folders 1]] {
        dict set result $model sigma $sigma
    }
    set stale {}
    foreach model {nfet_g5v0d10v5 pfet_g5v0d10v5} {
        set in [open [file join $root char $model.tcl]]
        set committed [read $in]
        close $in
        set text [::ladis::characterise::transistor_point_text {tt 27} [dict get $result $model]]
        if {[string first $text\n $committed] < 0} {
            lappend stale $model
        }
    }
    set stale
} -result {}

# measurements on made-up sweeps

proc fake_run {name files} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach {file text} $files {
        set out [open [file join $folder $file] w]
        puts -nonewline $out $text
        close $out
    }
    return $folder
}

test characterise-crossing-hand "an exponential current of 20/V crosses where ln(I/I0)/20 says" -body {
    set volts {}
    set currents {}
    for {set k 0} {$k <= 100} {incr k} {
        set v [expr {$k*0.01}]
        lappend volts $v
        lappend currents [expr {1e-12*exp(20.0*$v)}]
    }
    lassign [::ladis::characterise::crossing hand x $volts $currents 1e-9] vgs slope
    set expected [expr {log(1e3)/20.0}]
    list [expr {abs($vgs - $expected) < 1e-6}] [expr {abs($slope - 20.0) < 1e-6}]
} -result {1 1}

test characterise-crossing-unreached "a current that never reaches the target is refused" -body {
    ::ladis::characterise::crossing hand "nokit W 1" {0 0.1 0.2 0.3 0.4} {1e-12 1e-11 1e-10 1e-9 1e-8} 1e-6
} -returnCodes error -result "characterise: run hand: nokit W 1 does not cross 1e-06 A inside the gate sweep"

test characterise-crossing-start "a current above the target at the start of the sweep is refused" -body {
    ::ladis::characterise::crossing hand "nokit W 1" {0 0.1 0.2 0.3 0.4} {1e-6 1e-5 1e-4 1e-3 1e-2} 1e-9
} -returnCodes error -match glob -result "*does not cross 1e-09 A inside the gate sweep"

test characterise-crossing-negative "a negative current beside the crossing is refused" -body {
    ::ladis::characterise::crossing hand "nokit W 1" {0 0.1 0.2 0.3 0.4 0.5} {1e-12 -1e-12 1e-10 1e-9 1e-8 1e-7} 1e-9
} -returnCodes error -result "characterise: run hand: nokit W 1 reads -1e-12 A at 0.1 V"

test characterise-ron-hand "Ron is 10 mV over the channel current" -body {
    set result {}
    foreach ron [::ladis::characterise::ron_row hand x {0.5 2.8} {1e-5 2.5e-6}] {
        lappend result [format %.6g $ron]
    }
    set result
} -result {1000 4000}

test characterise-ron-zero "a channel current of zero is refused" -body {
    ::ladis::characterise::ron_row hand "nokit W 10" {0.5 0.6} {1e-5 0.0}
} -returnCodes error -result "characterise: run hand: nokit W 10 reads a channel current of '0.0' A at 0.6 V"

test characterise-ron-short "a row shorter than the inputs is refused" -body {
    ::ladis::characterise::ron_row hand "nokit W 10" {0.5 0.6 0.7} {1e-5 1e-5}
} -returnCodes error -result "characterise: run hand: nokit W 10 reads a channel current of '' A at 0.7 V"

test characterise-deviation "the sample deviation of 1 2 3 4 is sqrt(5/3), in either order" -body {
    list [format %.6f [::ladis::characterise::deviation {1 2 3 4}]] \
        [format %.6f [::ladis::characterise::deviation {4 3 2 1}]]
} -result {1.290994 1.290994}

test characterise-deviation-one "a deviation of one sample is refused" -body {
    ::ladis::characterise::deviation {0.8}
} -returnCodes error -result "characterise: a deviation needs two values, got 1"

proc cap_file {area_term perim_term} {
    set names {}
    set values {}
    foreach geometry {square stripe} perim {400 20002} {
        foreach reverse {0 0.5 1.65 2.8 3.3} {
            lappend names cap_pw2nd_${geometry}_[string map {. p} $reverse]
            lappend values [expr {$area_term*10000 + $perim_term*$perim}]
        }
    }
    return " frequency [join $names]\n 1e6 [join $values]\n"
}

test characterise-cap-solve "two geometries solve back to the area and perimeter terms" -body {
    set folder [fake_run cap_hand [list cap.txt [cap_file 1.35e-15 3.6e-17]]]
    set result {}
    foreach entry [::ladis::characterise::reduce_capacitance $folder diode_pw2nd_05v5] {
        lassign $entry reverse area_term perim_term
        lappend result [format "%s %.4g %.4g" $reverse $area_term $perim_term]
    }
    set result
} -result {{0 1.35e-15 3.6e-17} {0.5 1.35e-15 3.6e-17} {1.65 1.35e-15 3.6e-17} {2.8 1.35e-15 3.6e-17} {3.3 1.35e-15 3.6e-17}}

test characterise-cap-negative "a negative perimeter term is refused" -body {
    set folder [fake_run cap_negative [list cap.txt [cap_file 1.35e-15 -1e-18]]]
    ::ladis::characterise::reduce_capacitance $folder diode_pw2nd_05v5
} -returnCodes error -match glob -result "*run cap_negative: diode_pw2nd_05v5 at 0 V reverse solves to *"

test characterise-cap-missing "a run without its capacitance file is refused" -body {
    ::ladis::characterise::reduce_capacitance [fake_run cap_missing {}] diode_pw2nd_05v5
} -returnCodes error -result "characterise: run cap_missing wrote no cap.txt"

test characterise-kind "an unknown kind of run is refused" -body {
    ::ladis::characterise::write_run [file join $scratch nokit] tt 27 nokit
} -returnCodes error -result "characterise: unknown run kind 'nokit'"

# strict reading


test characterise-log-error "an ngspice error line stops the step naming the run" -body {
    set folder [fake_run bad_log {ngspice.log "Error: unknown subckt: x1\nladis run complete\n"}]
    ::ladis::characterise::check_log $folder
} -returnCodes error -match glob -result "*run bad_log*unknown subckt*"

test characterise-log-unfinished "a log without the closing line is refused" -body {
    set folder [fake_run short_log {ngspice.log "Circuit: x\n"}]
    ::ladis::characterise::check_log $folder
} -returnCodes error -result "characterise: run short_log did not finish its control block"

test characterise-log-missing "a run without a log is refused" -body {
    ::ladis::characterise::check_log [fake_run no_log {}]
} -returnCodes error -result "characterise: run no_log has no ngspice.log"

test characterise-data-missing "a missing output file is refused" -body {
    ::ladis::characterise::read_data [fake_run no_data {}] op.txt {i(va)} 1
} -returnCodes error -result "characterise: run no_data wrote no op.txt"

test characterise-data-garbled "a value that is not a number is refused" -body {
    set folder [fake_run garbled {op.txt " a i(va)\n 1.0e-2 nan\n"}]
    ::ladis::characterise::read_data $folder op.txt {i(va)} 1
} -returnCodes error -match glob -result "*run garbled*non-number 'nan'*"

test characterise-data-short "a row with a missing number is refused" -body {
    set folder [fake_run short_row {op.txt " a i(va) i(vb)\n 1.0e-2 3e-12\n"}]
    ::ladis::characterise::read_data $folder op.txt {i(va) i(vb)} 1
} -returnCodes error -match glob -result "*run short_row*2 fields, expected 3*"

test characterise-data-column "a missing vector is refused" -body {
    set folder [fake_run no_column {op.txt " a i(va)\n 1.0e-2 3e-12\n"}]
    ::ladis::characterise::read_data $folder op.txt {i(va) i(vb)} 1
} -returnCodes error -match glob -result "*run no_column*no single column i(vb)*"

test characterise-data-rows "a sweep with too few rows is refused" -body {
    set folder [fake_run rows {fwd.txt " v-sweep i(vf)\n 0 0\n 0.002 -1e-14\n"}]
    ::ladis::characterise::read_data $folder fwd.txt {i(vf)} 1501
} -returnCodes error -result "characterise: run rows: fwd.txt has 2 rows, expected 1501"

test characterise-zero-current "a zero leakage current is refused, never filled in" -body {
    set op {}
    foreach geometry {square stripe} {
        dict set op "i(vcpw2nd_${geometry}_p)" 0.0
        dict set op "i(vcpw2nd_${geometry}_n)" -1e-12
    }
    ::ladis::characterise::reduce_diode [file join $scratch zero] $op diode_pw2nd_05v5 27
} -returnCodes error -match glob -result "*run zero: diode_pw2nd_05v5 square reads 0.0 A*"

test characterise-failed-run "a deck that ngspice rejects stops the step naming the run" -body {
    set folder [fake_run broken {deck.spice "* broken\nx1 a 0 nokit_diode\n.end\n"}]
    ::ladis::characterise::run_decks [list $folder] 1
} -returnCodes error -match glob -result "*run broken*"

test characterise-jobs "a job count below one is refused" -body {
    ::ladis::characterise::run_decks {} 0
} -returnCodes error -result "characterise: -jobs must be a whole number of at least 1, got '0'"

test characterise-option "an unknown option is refused" -body {
    ::ladis::characterise::run -threads 2
} -returnCodes error -match glob -result "characterise: unknown option '-threads'*"

test characterise-tc-grid "the tc needs 0, 27 and 85 C" -body {
    ::ladis::characterise::resistor_tc {} 2.85 tt {27}
} -returnCodes error -match glob -result "*needs 0, 27 and 85 C*"

cleanupTests
