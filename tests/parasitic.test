package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root ladis characterise.tcl]
source [file join $root ladis tables.tcl]

set committed [file join $root char]
set cases [file join $here cases tables_small]
set scratch [file join $root build char parasitic_test]
file delete -force $scratch
file mkdir $scratch
set ::ladis::tables::dir $committed

# Card values of the three well junctions. diode_ps2nw is the .model of
# ngspice/parasitics, with the tt and ss multipliers of its legacy corner
# files. diode_ps2dn and diode_pw2dn are the subcircuits of
# continuous/models_diodes.spice, whose cj is sw_dnw_sub_cj and
# sw_pw_dnw_cj of continuous/parameters_fet_tt.spice. cj is in F/um2 and
# cjsw in F/um once the card's 1e-12 and 1e-6 are applied, and js and jsw
# are taken as they stand in A/um2 and A/um.
set card {
    diode_ps2nw {js 4.21e-18 jsw 4.94e-18 n 1.0791 eg 1.17 xti 5.2 tref 30
        cj 9.155e-17 mj 0.4509 pb 0.5348 cjsw 5.822e-16 mjsw 0.2433 php 0.5348}
    diode_ps2dn {js 6.1049e-17 jsw 8.1115e-16 n 1.0791 eg 1.17 xti 1.0 tref 30
        cj 7.743e-17 mj 0.49 pb 0.5348 cjsw 8.1664e-16 mjsw 0.20024 php 0.5348}
    diode_pw2dn {js 1.4693e-17 jsw 7.41e-18 n 1.0791 eg 1.17 xti 3.0 tref 30
        cj 3.824e-16 mj 0.33982 pb 0.58758 cjsw 3.743e-16 mjsw 0.23357 php 0.5348}
}
set multipliers {
    diode_ps2nw {tt {9.8286e-01 9.8954e-01} ss {1.1178 1.0401}}
    diode_ps2dn {tt {1 1}}
    diode_pw2dn {tt {1 1}}
}

# well areas of the guard node
set wells {
    diode_ps2nw {area 20000 perim 600}
    diode_ps2dn {area 20000 perim 600}
    diode_pw2dn {area 9000 perim 400}
}

# Temperature law of ngspice's diode with tlev 0: the area term scales
# with n and the sidewall term with ns, which the cards leave at 1.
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

# ngspice takes cta and tpb from its own tnom of 27 C, so the card holds
# as it stands at 27 C.
proc card_cj {model process bias} {
    set c [dict get $::card $model]
    lassign [dict get $::multipliers $model $process] area_mult perim_mult
    set area [expr {[dict get $c cj]*$area_mult/pow(1.0 + $bias/[dict get $c pb], [dict get $c mj])}]
    set perim [expr {[dict get $c cjsw]*$perim_mult/pow(1.0 + $bias/[dict get $c php], [dict get $c mjsw])}]
    return [list $area $perim]
}

proc cj_entry {model process bias} {
    foreach entry [dict get [::ladis::tables::table $model] points [list $process 27] cj] {
        if {[llength $entry] == 3 && abs([lindex $entry 0] - $bias) < 1e-9} {
            return [lrange $entry 1 2]
        }
    }
    error "no cj entry at $bias V for $model at $process 27 C"
}

# numbers agree to 1e-9 of the expected value
proc near {expected actual} {
    if {[catch {llength $actual} count] || $count != [llength $expected]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($a - $e) > 1e-9*abs($e)} {
            return 0
        }
    }
    return 1
}
customMatch near near

proc relative {value reference} {
    return [expr {abs($value - $reference)/abs($reference)}]
}

proc use {folder} {
    set ::ladis::tables::dir $folder
    ::ladis::tables::forget
}

proc write {name text} {
    set out [open [file join $::scratch $name] w]
    puts -nonewline $out $text
    close $out
    return [file join $::scratch $name]
}

proc text_of {folder name} {
    set in [open [file join $folder $name.tcl]]
    set text [read $in]
    close $in
    return $text
}

proc clear {} {
    file delete -force {*}[glob -nocomplain -directory $::scratch *]
}

# hand calculations against the committed tables

foreach model {diode_ps2nw diode_ps2dn diode_pw2dn} {
    test parasitic-leakage-$model "reverse leakage of the guard's well at tt 27 and 85 C against the card" -body {
        set area [dict get $wells $model area]
        set perim [dict get $wells $model perim]
        set misses {}
        foreach temp {27 85} {
            set table [::ladis::tables::reverse_current $model tt $temp $area $perim]
            set hand [card_saturation $model $temp $area $perim]
            if {[relative $table $hand] > 0.02} {
                lappend misses "$temp C: table $table A, card $hand A"
            }
        }
        set misses
    } -result {}
}

foreach {model process} {diode_ps2nw tt diode_ps2nw ss diode_ps2dn tt diode_pw2dn tt} {
    test parasitic-cj-$model-$process "cj per area and perimeter at $process 27 C, 0 and 3.3 V reverse, against the card" -body {
        set misses {}
        foreach bias {0 3.3} {
            lassign [cj_entry $model $process $bias] area perim
            lassign [card_cj $model $process $bias] card_area card_perim
            if {[relative $area $card_area] > 0.01} {
                lappend misses "$bias V: $area F/um2 against $card_area F/um2"
            }
            if {[relative $perim $card_perim] > 0.01} {
                lappend misses "$bias V: $perim F/um against $card_perim F/um"
            }
        }
        set misses
    } -result {}
}

test parasitic-committed "a rerun of the tt 27 C junction deck gives the committed points" -body {
    set folder [file join $scratch rerun]
    ::ladis::characterise::write_run $folder tt 27 junctions
    ::ladis::characterise::run_decks [list $folder] 1
    set result [::ladis::characterise::reduce_junctions $folder 27]
    set stale {}
    foreach model {diode_ps2nw diode_ps2dn diode_pw2dn} {
        set line "    {tt 27} \{[::ladis::characterise::junction_point_text [dict get $result $model]]\}"
        if {[string first $line [text_of $committed $model]] < 0} {
            lappend stale $model
        }
    }
    set stale
} -result {}

test parasitic-flat "the committed reverse currents are flat in bias within the limit" -body {
    set steep {}
    foreach model {diode_ps2nw diode_ps2dn diode_pw2dn} {
        set table [::ladis::tables::table $model]
        dict for {key point} [dict get $table points] {
            if {[dict get $point flat] > [dict get $table reverse limit] || [dict exists $point reverse]} {
                lappend steep "$model $key"
            }
        }
    }
    set steep
} -result {}

# capacitance multipliers of the corner files

test parasitic-multipliers "the kit's tt corner file gives the n-well junction's two multipliers" -body {
    ::ladis::characterise::corner_multipliers diode_ps2nw tt
} -result {ajunction 9.8286e-01 pjunction 9.8954e-01}

test parasitic-multipliers-table "the committed table names the files and the multipliers of each process" -body {
    set table [::ladis::tables::table diode_ps2nw]
    list [dict get $table source multipliers] [dict get $table multipliers ss]
} -result {ngspice/corners/PROCESS/nonfet.spice {ajunction 1.1178 pjunction 1.0401}}

set name sky130_fd_pr__model__parasitic__diode_ps2nw

test parasitic-multipliers-missing "a corner file without the multiplier is refused" -body {
    set path [write nonfet.spice ".param\n+ ${name}__pjunction_mult = 1.0\n"]
    ::ladis::characterise::read_multipliers $path diode_ps2nw
} -returnCodes error -match glob -result "*nonfet.spice sets ${name}__ajunction_mult 0 times, expected once"

test parasitic-multipliers-twice "a multiplier set twice is refused" -body {
    set path [write nonfet.spice ".param\n+ ${name}__ajunction_mult = 1.0\n+ ${name}__ajunction_mult = 0.9\n+ ${name}__pjunction_mult = 1.0\n"]
    ::ladis::characterise::read_multipliers $path diode_ps2nw
} -returnCodes error -match glob -result "*sets ${name}__ajunction_mult 2 times, expected once"

test parasitic-multipliers-expression "a multiplier given as an expression is refused" -body {
    set path [write nonfet.spice ".param\n+ ${name}__ajunction_mult = '0.98*corner'\n+ ${name}__pjunction_mult = 1.0\n"]
    ::ladis::characterise::read_multipliers $path diode_ps2nw
} -returnCodes error -match glob -result "*sets ${name}__ajunction_mult to ''0.98*corner'', which is not a number"

test parasitic-multipliers-unparsed "a line naming the multiplier that does not parse is refused" -body {
    set path [write nonfet.spice ".param\n+ ${name}__ajunction_mult 0.98\n+ ${name}__pjunction_mult = 1.0\n"]
    ::ladis::characterise::read_multipliers $path diode_ps2nw
} -returnCodes error -match glob -result "*has a line for ${name}__ajunction_mult that does not parse: *"

test parasitic-multipliers-file "a missing corner file is refused" -body {
    ::ladis::characterise::read_multipliers [file join $scratch none.spice] diode_ps2nw
} -returnCodes error -match glob -result "characterise: corner file *none.spice not found"

# reduction on made-up runs

# A run of the three junctions at 27 C whose +-10 mV pairs follow the
# diode law with JS and JSW, whose reverse current at 0.5 V is FACTOR
# times the saturation current and flat above, and whose capacitance
# is cj = 1e-16 F/um2 and 5e-16 F/um at every bias.
proc junction_run {name js jsw factor} {
    set vt [expr {8.6173303e-5*300.15}]
    set names {}
    set values {}
    foreach model {diode_ps2nw diode_ps2dn diode_pw2dn} {
        set tag [lindex [split $model _] 1]
        foreach geometry {square stripe} perim {400 20002} {
            set saturation [expr {$js*10000 + $jsw*$perim}]
            foreach {sign volts} {p 0.01 n -0.01} {
                lappend names i(vc${tag}_${geometry}_$sign)
                lappend values [expr {$saturation*(exp($volts/(1.0791*$vt)) - 1.0)}]
            }
            foreach reverse {0.5 1.65 2.8 3.3} {
                lappend names i(vcr${tag}_${geometry}_[string map {. p} $reverse])
                lappend values [expr {-$saturation*($reverse == 0.5 ? $factor : 1.0)}]
            }
        }
    }
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    set out [open [file join $folder op.txt] w]
    puts $out " scale [join $names]\n 0 [join $values]"
    close $out

    set names {}
    set values {}
    foreach model {diode_ps2nw diode_ps2dn diode_pw2dn} {
        set tag [lindex [split $model _] 1]
        foreach geometry {square stripe} perim {400 20002} {
            foreach reverse {0 0.5 1.65 2.8 3.3} {
                lappend names cap_${tag}_${geometry}_[string map {. p} $reverse]
                lappend values [expr {1e-16*10000 + 5e-16*$perim}]
            }
        }
    }
    set out [open [file join $folder cap.txt] w]
    puts $out " frequency [join $names]\n 1e6 [join $values]"
    close $out
    set out [open [file join $folder ngspice.log] w]
    puts $out "ladis run complete"
    close $out
    return $folder
}

test parasitic-reduce-flat "a flat reverse current leaves the point with js, jsw, n, flat and cj" -body {
    set point [dict get [::ladis::characterise::reduce_junctions [junction_run flat 3e-18 4e-18 1.0] 27] diode_ps2nw]
    list [dict keys $point] [format %.4g [dict get $point js]] [format %.4g [dict get $point jsw]] \
        [format %.4g [dict get $point n]] [expr {[dict get $point flat] < 1e-9}]
} -result {{js jsw n flat cj} 3e-18 4e-18 1.079 1}

test parasitic-reduce-steep "a reverse current 5 % off at 0.5 V puts the reverse terms in the point" -body {
    set point [dict get [::ladis::characterise::reduce_junctions [junction_run steep 3e-18 4e-18 1.05] 27] diode_pw2dn]
    set terms {}
    foreach entry [dict get $point reverse] {
        lassign $entry reverse area_term perim_term
        lappend terms [format "%s %.4g %.4g" $reverse $area_term $perim_term]
    }
    list [format %.3f [dict get $point flat]] $terms
} -result {0.050 {{0.5 3.15e-18 4.2e-18} {1.65 3e-18 4e-18} {2.8 3e-18 4e-18} {3.3 3e-18 4e-18}}}

test parasitic-reduce-zero "a reverse current of zero is refused, never filled in" -body {
    ::ladis::characterise::reduce_junctions [junction_run zero 3e-18 4e-18 0.0] 27
} -returnCodes error -match glob -result "*run zero: diode_ps2nw square reads * A at 0.5 V reverse"

# lookups in the committed tables

test parasitic-diode-keys "a well junction's diode lookup gives js, jsw and n" -body {
    set result {}
    foreach model {diode_ps2nw diode_ps2dn diode_pw2dn} {
        lappend result [dict keys [::ladis::tables::diode $model ss 40]]
    }
    set result
} -result {{js jsw n} {js jsw n} {js jsw n}}

test parasitic-reverse-is "reverse_current is js*A + jsw*P of the diode lookup, kit diodes included" -body {
    set wrong {}
    foreach model {diode_ps2nw diode_ps2dn diode_pw2dn diode_pw2nd_05v5 diode_pd2nw_05v5} {
        foreach temp {0 50 85} {
            set d [::ladis::tables::diode $model ff $temp]
            set expected [expr {[dict get $d js]*2000 + [dict get $d jsw]*180}]
            set value [::ladis::tables::reverse_current $model ff $temp 2000 180]
            if {[relative $value $expected] > 1e-12} {
                lappend wrong "$model $temp C: $value against $expected"
            }
        }
    }
    set wrong
} -result {}

test parasitic-reverse-integer "a well of no perimeter and integer arguments are taken" -body {
    expr {[::ladis::tables::reverse_current diode_pw2dn tt 27 9000 0] ==
        [dict get [::ladis::tables::diode diode_pw2dn tt 27.0] js]*9000.0}
} -result 1

test parasitic-cap "junction_cap of a junction is cj*A + cjsw*P at a grid bias" -body {
    lassign [cj_entry diode_pw2dn tt 1.65] area perim
    expr {[relative [::ladis::tables::junction_cap diode_pw2dn tt 27 1.65 9000 400] [expr {$area*9000 + $perim*400}]] < 1e-12}
} -result 1

# refusals

test parasitic-temp-high "85.1 C is refused" -body {
    ::ladis::tables::reverse_current diode_ps2nw tt 85.1 20000 600
} -returnCodes error -result "tables: temperature 85.1 C is outside the characterised 0 to 85 C of diode_ps2nw"

test parasitic-temp-low "-0.1 C is refused" -body {
    ::ladis::tables::diode diode_pw2dn tt -0.1
} -returnCodes error -result "tables: temperature -0.1 C is outside the characterised 0 to 85 C of diode_pw2dn"

test parasitic-cap-high "a reverse bias just above 3.3 V is refused" -body {
    ::ladis::tables::junction_cap diode_ps2dn tt 27 3.31 20000 600
} -returnCodes error -result "tables: reverse bias 3.31 V is outside the characterised 0 to 3.3 V of diode_ps2dn"

test parasitic-cap-forward "a forward bias is refused" -body {
    ::ladis::tables::junction_cap diode_ps2nw tt 27 -0.01 20000 600
} -returnCodes error -result "tables: reverse bias -0.01 V is outside the characterised 0 to 3.3 V of diode_ps2nw"

test parasitic-process "a passive corner is refused" -body {
    ::ladis::tables::reverse_current diode_pw2dn ll 27 9000 400
} -returnCodes error -result "tables: process 'll' is not characterised for diode_pw2dn (tt ss ff)"

test parasitic-model "an unknown model is refused by each lookup" -body {
    set wrong {}
    foreach call {
        {diode nokit tt 27}
        {junction_cap nokit tt 27 1 100 40}
        {reverse_current nokit tt 27 100 40}
        {reverse_current diode_nw2ps tt 27 100 40}
    } {
        catch {::ladis::tables::[lindex $call 0] {*}[lrange $call 1 end]} result
        if {![string match "tables: unknown diode model '[lindex $call 1]', expected one of *diode_pw2dn" $result]} {
            lappend wrong "$call: $result"
        }
    }
    set wrong
} -result {}

test parasitic-forward "the forward lookups refuse a well junction" -body {
    set wrong {}
    foreach call {
        {vf diode_ps2nw tt 27 1e-3 100 40}
        {vf_curve diode_ps2dn tt 27 1e-6}
        {reference diode_pw2dn}
    } {
        set model [lindex $call 1]
        catch {::ladis::tables::[lindex $call 0] {*}[lrange $call 1 end]} result
        if {$result ne "tables: $model is a well junction, characterised without a forward sweep"} {
            lappend wrong "$call: $result"
        }
    }
    set wrong
} -result {}

test parasitic-geometry "a well of no area, a negative perimeter and a word are refused" -body {
    set result {}
    foreach {area perim} {0 100 100 -1 large 100} {
        catch {::ladis::tables::reverse_current diode_ps2nw tt 27 $area $perim} message
        lappend result $message
    }
    set result
} -result {{tables: diode area 0 um2 must be positive} {tables: diode perimeter -1 um is negative} {tables: area 'large' is not a number}}

# hand-written tables

use $cases

test parasitic-small-flat "a flat table gives js*A + jsw*P at its grid points" -body {
    list [::ladis::tables::reverse_current diode_ps2nw tt 27 1000 100] \
        [::ladis::tables::reverse_current diode_ps2nw tt 85 1000 100]
} -match near -result {3.3e-15 7e-12}

test parasitic-small-steep "a table with reverse terms gives the largest of them" -body {
    list [::ladis::tables::reverse_current diode_ps2dn tt 27 1000 100] \
        [::ladis::tables::reverse_current diode_ps2dn tt 27 100 1000]
} -match near -result {1.3e-13 6.05e-13}

test parasitic-small-blend "between a steep and a flat point the current is blended in 1/T on a log scale" -body {
    set low 1.3e-13
    set high [expr {4e-14*1000 + 9e-13*100}]
    set g [expr {(1.0/329.15 - 1.0/300.15)/(1.0/358.15 - 1.0/300.15)}]
    set expected [expr {exp(log($low) + $g*(log($high) - log($low)))}]
    expr {[relative [::ladis::tables::reverse_current diode_ps2dn tt 56 1000 100] $expected] < 1e-12}
} -result 1

test parasitic-small-edge "85.01 C is refused on the hand-written grid" -body {
    ::ladis::tables::reverse_current diode_ps2dn tt 85.01 1000 100
} -returnCodes error -result "tables: temperature 85.01 C is outside the characterised 27 to 85 C of diode_ps2dn"

# garbled tables

foreach {label model edit message} {
    cut diode_ps2nw {string range $text 0 [expr {[string length $text]/2}]}
        "*diode_ps2nw.tcl is not a Tcl dict"
    flat diode_ps2nw {string map {" flat 0.0002" ""} $text}
        "*has no points tt 27 flat"
    word diode_ps2nw {string map {"js 6e-15" "js tiny"} $text}
        "*non-number 'tiny' for js at tt 85 C"
    steep diode_ps2dn {regsub {\n\s+reverse \{[^\n]*\}\}} $text ""}
        "*has a reverse current 0.5 off flat at tt 27 C but no reverse entries"
    short diode_ps2dn {string map {" {3.3 8e-17 5e-16}" ""} $text}
        "*has 1 reverse entries at tt 27 C, expected 2"
    biases diode_ps2dn {string map {"biases {0.5 3.3} " ""} $text}
        "*has no reverse biases"
    device diode_ps2nw {string map {parasitic__diode_ps2nw parasitic__diode_pw2dn} $text}
        "*does not describe sky130_fd_pr__model__parasitic__diode_ps2nw"
} {
    test parasitic-garbled-$label "a garbled junction table is refused ($label)" -setup {
        set text [text_of $cases $model]
        write $model.tcl [eval $edit]
        use $scratch
    } -body {
        ::ladis::tables::load $model
    } -cleanup {
        clear
        use $cases
    } -returnCodes error -match glob -result $message
}

test parasitic-missing "a lookup without its junction table is refused" -setup {
    use $scratch
} -body {
    ::ladis::tables::reverse_current diode_pw2dn tt 27 9000 400
} -cleanup {
    use $cases
} -returnCodes error -match glob -result "tables: no table diode_pw2dn (*missing)"

file delete -force $scratch
cleanupTests
