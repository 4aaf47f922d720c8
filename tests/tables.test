package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root ladis tables.tcl]

set committed [file join $root char]
set cases [file join $here cases tables_small]
set scratch [file join $root build char tables_test]
file delete -force $scratch
file mkdir $scratch

proc use {folder} {
    set ::ladis::tables::dir $folder
    ::ladis::tables::forget
}

proc write {name text} {
    set out [open [file join $::scratch $name.tcl] w]
    puts -nonewline $out $text
    close $out
}

proc committed_text {name} {
    set in [open [file join $::committed $name.tcl]]
    set text [read $in]
    close $in
    return $text
}

proc case_text {name} {
    set in [open [file join $::cases $name.tcl]]
    set text [read $in]
    close $in
    return $text
}

proc clear {} {
    file delete {*}[glob -nocomplain -directory $::scratch *]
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

proc between {value a b} {
    expr {($value - $a)*($value - $b) < 0.0}
}

use $committed

# interpolation

test tables-diode-between "a diode lookup at 50 C lies between 27 and 85 C" -body {
    set outside {}
    foreach model {diode_pw2nd_05v5 diode_pd2nw_05v5} {
        set low [::ladis::tables::diode $model tt 27]
        set high [::ladis::tables::diode $model tt 85]
        set middle [::ladis::tables::diode $model tt 50]
        foreach key {js jsw} {
            if {![between [dict get $middle $key] [dict get $low $key] [dict get $high $key]]} {
                lappend outside "$model $key"
            }
        }
        foreach key {n rs} {
            set value [dict get $middle $key]
            if {$value < min([dict get $low $key], [dict get $high $key]) ||
                    $value > max([dict get $low $key], [dict get $high $key])} {
                lappend outside "$model $key"
            }
        }
    }
    set outside
} -result {}

test tables-diode-grid "a grid temperature returns the stored point" -body {
    ::ladis::tables::diode diode_pw2nd_05v5 ss 0
} -match glob -result {js * jsw * n * rs *}

test tables-vf-between "vf at 10 C lies between 0 and 27 C" -body {
    set low [::ladis::tables::vf diode_pd2nw_05v5 ff 0 1e-3 2000 180]
    set high [::ladis::tables::vf diode_pd2nw_05v5 ff 27 1e-3 2000 180]
    between [::ladis::tables::vf diode_pd2nw_05v5 ff 10 1e-3 2000 180] $low $high
} -result 1

test tables-vf-curve "the equation and the swept curve agree on the reference diode" -body {
    set misses {}
    foreach model {diode_pw2nd_05v5 diode_pd2nw_05v5} {
        set reference [::ladis::tables::reference $model]
        set area [dict get $reference area]
        foreach temp {0 40 85} {
            foreach density {1e-9 1e-5 1e-3} {
                set equation [::ladis::tables::vf $model tt $temp [expr {$density*$area}] $area [dict get $reference perim]]
                set swept [::ladis::tables::vf_curve $model tt $temp $density]
                if {abs($equation - $swept) > 0.002} {
                    lappend misses "$model $temp C $density: $equation against $swept"
                }
            }
        }
    }
    set misses
} -result {}

test tables-resistor-between "a resistor lookup at 50 C lies between 27 and 85 C" -body {
    set low [::ladis::tables::resistor 1.41 hh 27]
    set high [::ladis::tables::resistor 1.41 hh 85]
    set middle [::ladis::tables::resistor 1.41 hh 50]
    list [between [dict get $middle sheet] [dict get $low sheet] [dict get $high sheet]] \
        [between [dict get $middle end] [dict get $low end] [dict get $high end]]
} -result {1 1}

test tables-resistor-width "a width given as 2.850 finds the 2.85 um row" -body {
    expr {[::ladis::tables::resistor 2.850 tt 27] eq [::ladis::tables::resistor 2.85 tt 27]}
} -result 1

# grid limits

test tables-temp-edges "0 and 85 C are accepted" -body {
    llength [concat [::ladis::tables::diode diode_pw2nd_05v5 tt 0] [::ladis::tables::diode diode_pw2nd_05v5 tt 85]]
} -result 16

test tables-temp-high "85.1 C is refused" -body {
    ::ladis::tables::diode diode_pw2nd_05v5 tt 85.1
} -returnCodes error -result "tables: temperature 85.1 C is outside the characterised 0 to 85 C of diode_pw2nd_05v5"

test tables-temp-low "-0.1 C is refused" -body {
    ::ladis::tables::resistor 2.85 tt -0.1
} -returnCodes error -result "tables: temperature -0.1 C is outside the characterised 0 to 85 C of res_high_po"

test tables-vf-temp "vf refuses 85.1 C" -body {
    ::ladis::tables::vf diode_pd2nw_05v5 tt 85.1 1e-3 2000 180
} -returnCodes error -match glob -result "*85.1 C is outside*"

test tables-temp-garbled "a temperature that is not a number is refused" -body {
    ::ladis::tables::diode diode_pd2nw_05v5 tt warm
} -returnCodes error -result "tables: temperature 'warm' is not a number"

test tables-process "an unknown process is refused naming it" -body {
    ::ladis::tables::diode diode_pd2nw_05v5 nokit 27
} -returnCodes error -result "tables: process 'nokit' is not characterised for diode_pd2nw_05v5 (tt ss ff)"

test tables-process-passive "a passive corner is refused for a diode" -body {
    ::ladis::tables::diode diode_pw2nd_05v5 ll 27
} -returnCodes error -match glob -result "*process 'll' is not characterised*"

test tables-process-resistor "an unknown process is refused for the resistor" -body {
    ::ladis::tables::resistor 2.85 nokit 27
} -returnCodes error -result "tables: process 'nokit' is not characterised for res_high_po (tt ss ff ll hh)"

test tables-model "an unknown model is refused" -body {
    ::ladis::tables::vf nokit tt 27 1e-3 2000 180
} -returnCodes error -match glob -result "tables: unknown diode model 'nokit'*"

test tables-width "a width off the grid is refused" -body {
    ::ladis::tables::resistor 3.0 tt 27
} -returnCodes error -result "tables: width 3.0 um is not characterised for res_high_po (0.35 0.69 1.41 2.85 5.73)"

test tables-density "a density past the swept curve is refused" -body {
    ::ladis::tables::vf_curve diode_pw2nd_05v5 tt 27 0.002
} -returnCodes error -match glob -result "*density 0.002 A/um2 is outside the swept*"

test tables-current "a negative current is refused" -body {
    ::ladis::tables::vf diode_pw2nd_05v5 tt 27 -1e-3 2000 180
} -returnCodes error -result "tables: forward current -1e-3 A is negative"

test tables-fet-committed "the committed transistor tables load and answer on their grid" -setup {
    use $committed
} -body {
    set result {}
    foreach model {nfet_g5v0d10v5 pfet_g5v0d10v5} {
        ::ladis::tables::load $model
        lappend result [expr {[::ladis::tables::vt $model ff 85 0.42 4] > 0.0}]
    }
    lappend result [expr {[::ladis::tables::ron_tg ss 0 3 50 50 2.8] > 0.0}]
} -result {1 1 1}

test tables-fet-integer "integer and real arguments give the same lookups in the committed tables" -setup {
    use $committed
} -body {
    list [expr {[::ladis::tables::gmid nfet_g5v0d10v5 tt 27 3 1e-8] == [::ladis::tables::gmid nfet_g5v0d10v5 tt 27 3.0 1e-8]}] \
        [expr {[::ladis::tables::sigma_vt pfet_g5v0d10v5 tt 27 100] == [::ladis::tables::sigma_vt pfet_g5v0d10v5 tt 27 100.0]}]
} -result {1 1}

test tables-early-committed "the committed transistor tables give an Early voltage at every corner" -setup {
    use $committed
} -body {
    set result {}
    foreach model {nfet_g5v0d10v5 pfet_g5v0d10v5} {
        foreach process {tt ss ff} {
            lappend result [expr {[::ladis::tables::early $model $process 40 1.5 3e-8] > 1.0}]
        }
    }
    set result
} -result {1 1 1 1 1 1}

# table files

test tables-missing "a missing table file is refused" -setup {
    use $scratch
} -body {
    ::ladis::tables::load diode_pw2nd_05v5
} -cleanup {
    use $committed
} -returnCodes error -match glob -result "tables: no table diode_pw2nd_05v5 (*missing)"

test tables-missing-lookup "a lookup without its table is refused" -setup {
    use $scratch
} -body {
    ::ladis::tables::resistor 2.85 tt 27
} -cleanup {
    use $committed
} -returnCodes error -match glob -result "tables: no table res_high_po*"

test tables-header "a table without the generator line is refused" -setup {
    use $scratch
    set text [committed_text res_high_po]
    write res_high_po [string range $text [expr {[string first \n $text] + 1}] end]
} -body {
    ::ladis::tables::load res_high_po
} -cleanup {
    use $committed
} -returnCodes error -match glob -result "*does not start with the line '# generated by ladis/characterise.tcl; do not edit'"

test tables-garbled "a table cut short is refused" -setup {
    use $scratch
    set text [committed_text diode_pd2nw_05v5]
    write diode_pd2nw_05v5 [string range $text 0 [expr {[string length $text]/2}]]
} -body {
    ::ladis::tables::load diode_pd2nw_05v5
} -cleanup {
    use $committed
} -returnCodes error -match glob -result "*diode_pd2nw_05v5.tcl is not a Tcl dict"

test tables-garbled-number "a table with a word for a number is refused" -setup {
    use $scratch
    set text [committed_text res_high_po]
    regsub {sheet [0-9.e+-]+} $text {sheet high} text
    write res_high_po $text
} -body {
    ::ladis::tables::load res_high_po
} -cleanup {
    use $committed
} -returnCodes error -match glob -result "*non-number 'high' for sheet at 0.35 tt 0 C"

test tables-garbled-point "a table missing a grid point is refused" -setup {
    use $scratch
    set text [committed_text diode_pw2nd_05v5]
    write diode_pw2nd_05v5 [string map {"{ss 27}" "{ss 28}"} $text]
} -body {
    ::ladis::tables::load diode_pw2nd_05v5
} -cleanup {
    use $committed
} -returnCodes error -match glob -result "*has no points ss 27"

test tables-wrong-device "a table of another device is refused" -setup {
    use $scratch
    write diode_pw2nd_05v5 [committed_text diode_pd2nw_05v5]
} -body {
    ::ladis::tables::load diode_pw2nd_05v5
} -cleanup {
    use $committed
} -returnCodes error -match glob -result "*does not describe sky130_fd_pr__diode_pw2nd_05v5"

test tables-name "a name with a path in it is refused" -body {
    ::ladis::tables::load ../char/res_high_po
} -returnCodes error -result "tables: '../char/res_high_po' is not a table name"

# transistor and capacitance lookups on the hand-written tables

use $cases

test tables-gmid-between "gmid between lengths and densities" -body {
    ::ladis::tables::gmid nfet_g5v0d10v5 tt 27 2 1e-7
} -match near -result 18

test tables-vgs-between "vgs between lengths and densities" -body {
    ::ladis::tables::vgs nfet_g5v0d10v5 tt 27 2 1e-7
} -match near -result 0.95

test tables-gmid-temp "gmid and vgs at 56 C lie halfway between 27 and 85 C" -body {
    list [::ladis::tables::gmid nfet_g5v0d10v5 tt 56 2 1e-7] [::ladis::tables::vgs nfet_g5v0d10v5 tt 56 2 1e-7]
} -match near -result {16.5 0.9}

test tables-gmid-corners "the grid corners return the stored gmid" -body {
    list [::ladis::tables::gmid nfet_g5v0d10v5 tt 27 0.5 1e-9] [::ladis::tables::gmid nfet_g5v0d10v5 tt 27 4 1e-5]
} -match near -result {26 11}

test tables-early-between "early between lengths and densities" -body {
    ::ladis::tables::early nfet_g5v0d10v5 tt 27 2 1e-7
} -match near -result 30

test tables-early-temp "early at 56 C lies halfway between 27 and 85 C" -body {
    ::ladis::tables::early nfet_g5v0d10v5 tt 56 2 1e-7
} -match near -result 26

test tables-early-corners "the grid corners return the stored early" -body {
    list [::ladis::tables::early pfet_g5v0d10v5 tt 27 0.5 1e-9] [::ladis::tables::early pfet_g5v0d10v5 ss 85 4 1e-5]
} -match near -result {3 39}

test tables-vt-between "vt between widths and lengths, bilinear in 1/W and 1/L" -body {
    list [::ladis::tables::vt nfet_g5v0d10v5 tt 27 5 2] [::ladis::tables::vt pfet_g5v0d10v5 tt 27 5 2]
} -match near -result {0.89 1.09}

test tables-sigma-integer "an integer area between sizes is placed on the log scale, not by integer division" -body {
    ::ladis::tables::sigma_vt nfet_g5v0d10v5 tt 27 6
} -match near -result [expr {(0.012 - 0.004*log(1.5)/log(16.0))/sqrt(6.0)}]

test tables-sigma-between "sigma_vt between sizes, sigma*sqrt(area) linear in log area" -body {
    ::ladis::tables::sigma_vt nfet_g5v0d10v5 tt 27 16
} -match near -result 0.0025

test tables-ron-between "ron between widths and inputs, linear in conductance" -body {
    ::ladis::tables::ron nfet_g5v0d10v5 tt 27 3 4 1.0
} -match near -result 400

test tables-ron-temp "ron at 56 C blends the conductance of 27 and 85 C" -body {
    ::ladis::tables::ron nfet_g5v0d10v5 tt 56 3 1 0.5
} -match near -result 1440

test tables-ron-drive "ron at a 3.3 V drive blends the conductance of 3 and 3.6 V" -body {
    ::ladis::tables::ron nfet_g5v0d10v5 tt 27 3.3 10 1.5
} -match near -result 160

test tables-ron-tg "ron_tg of a 4 um nfet and a 1 um pfet at 0.5 V" -body {
    ::ladis::tables::ron_tg tt 27 3 4 1 0.5
} -match near -result [expr {4800.0/17}]

test tables-ron-tg-max-low "ron_tg_max finds the greatest at the low end" -body {
    ::ladis::tables::ron_tg_max tt 27 3 1 4 0.5 2.5
} -match near -result {600 0.5}

test tables-ron-tg-max-high "ron_tg_max finds the greatest at the high end" -body {
    ::ladis::tables::ron_tg_max tt 27 3 4 1 0.5 2.5
} -match near -result {600 2.5}

test tables-ron-tg-max-ends "ron_tg_max tries ends that are off the grid" -body {
    ::ladis::tables::ron_tg_max tt 27 3 4 1 1.0 2.0
} -match near -result [list [expr {4800.0/9}] 2.0]

test tables-ron-tg-max-backwards "a range that runs backwards is refused" -body {
    ::ladis::tables::ron_tg_max tt 27 3 4 4 2.0 1.0
} -returnCodes error -result "tables: input range 2.0 to 1.0 V runs backwards"

test tables-cap-between "junction_cap between biases" -body {
    ::ladis::tables::junction_cap diode_pw2nd_05v5 tt 27 2 100 40
} -match near -result 5.2e-14

test tables-cap-temp "junction_cap at 56 C lies halfway between 27 and 85 C" -body {
    ::ladis::tables::junction_cap diode_pw2nd_05v5 tt 56 2 100 40
} -match near -result 6.24e-14

# just outside the grid

test tables-gmid-length "a length just below the grid is refused" -body {
    ::ladis::tables::gmid nfet_g5v0d10v5 tt 27 0.49 1e-8
} -returnCodes error -result "tables: length 0.49 um is outside the characterised 0.5 to 4 um of nfet_g5v0d10v5"

test tables-vgs-density "a density just above the grid is refused" -body {
    ::ladis::tables::vgs pfet_g5v0d10v5 tt 27 1 1.01e-5
} -returnCodes error -result "tables: density 1.01e-5 A/um is outside the characterised 1e-09 to 1e-05 A/um of pfet_g5v0d10v5"

test tables-early-length "a length just above the grid is refused for early" -body {
    ::ladis::tables::early nfet_g5v0d10v5 tt 27 4.01 1e-8
} -returnCodes error -result "tables: length 4.01 um is outside the characterised 0.5 to 4 um of nfet_g5v0d10v5"

test tables-early-density "a density just below the grid is refused for early" -body {
    ::ladis::tables::early pfet_g5v0d10v5 tt 27 1 9.9e-10
} -returnCodes error -result "tables: density 9.9e-10 A/um is outside the characterised 1e-09 to 1e-05 A/um of pfet_g5v0d10v5"

test tables-early-temp-high "a temperature just above the grid is refused for early" -body {
    ::ladis::tables::early nfet_g5v0d10v5 tt 85.1 1 1e-8
} -returnCodes error -result "tables: temperature 85.1 C is outside the characterised 27 to 85 C of nfet_g5v0d10v5"

test tables-vt-width "a width just below the vt grid is refused" -body {
    ::ladis::tables::vt nfet_g5v0d10v5 tt 27 0.99 1
} -returnCodes error -result "tables: width 0.99 um is outside the characterised 1 to 10 um of nfet_g5v0d10v5"

test tables-vt-length "a length just above the vt grid is refused" -body {
    ::ladis::tables::vt pfet_g5v0d10v5 tt 27 2 4.01
} -returnCodes error -result "tables: length 4.01 um is outside the characterised 0.5 to 4 um of pfet_g5v0d10v5"

test tables-sigma-area "an area just above the sizes is refused" -body {
    ::ladis::tables::sigma_vt nfet_g5v0d10v5 tt 27 64.1
} -returnCodes error -result "tables: area 64.1 um2 is outside the characterised 1 to 64 um2 of nfet_g5v0d10v5"

test tables-ron-width "a width just above the ron grid is refused" -body {
    ::ladis::tables::ron nfet_g5v0d10v5 tt 27 3 10.01 1
} -returnCodes error -result "tables: width 10.01 um is outside the characterised 1 to 10 um of nfet_g5v0d10v5"

test tables-ron-drive-high "a drive just above the grid is refused" -body {
    ::ladis::tables::ron nfet_g5v0d10v5 tt 27 3.61 10 1.5
} -returnCodes error -result "tables: drive 3.61 V is outside the characterised 3 to 3.6 V of nfet_g5v0d10v5"

test tables-ron-input "an input just below the grid is refused" -body {
    ::ladis::tables::ron pfet_g5v0d10v5 tt 27 3 4 0.49
} -returnCodes error -result "tables: input 0.49 V is outside the characterised 0.5 to 2.5 V of pfet_g5v0d10v5"

test tables-ron-tg-max-input "a range reaching past the inputs is refused" -body {
    ::ladis::tables::ron_tg_max tt 27 3 4 4 0.5 2.51
} -returnCodes error -result "tables: input 2.51 V is outside the characterised 0.5 to 2.5 V of nfet_g5v0d10v5"

test tables-cap-bias "a forward bias is refused" -body {
    ::ladis::tables::junction_cap diode_pw2nd_05v5 tt 27 -0.01 100 40
} -returnCodes error -result "tables: reverse bias -0.01 V is outside the characterised 0 to 3 V of diode_pw2nd_05v5"

test tables-fet-temp "a temperature just below the transistor grid is refused" -body {
    ::ladis::tables::vt nfet_g5v0d10v5 tt 26.9 2 1
} -returnCodes error -result "tables: temperature 26.9 C is outside the characterised 27 to 85 C of nfet_g5v0d10v5"

test tables-fet-process "an unknown process is refused for a transistor" -body {
    ::ladis::tables::ron_tg nokit 27 3 4 4 1
} -returnCodes error -result "tables: process 'nokit' is not characterised for nfet_g5v0d10v5 (tt ss)"

test tables-fet-model "an unknown transistor model is refused" -body {
    ::ladis::tables::gmid nokit tt 27 1 1e-8
} -returnCodes error -result "tables: unknown transistor model 'nokit', expected one of nfet_g5v0d10v5, pfet_g5v0d10v5"

test tables-cap-model "an unknown diode model is refused for junction_cap" -body {
    ::ladis::tables::junction_cap nokit tt 27 1 100 40
} -returnCodes error -match glob -result "tables: unknown diode model 'nokit'*"

test tables-not-number "every new lookup refuses a word for a number" -body {
    set wrong {}
    foreach {call message} {
        {gmid nfet_g5v0d10v5 tt 27 long 1e-8} "length 'long' is not a number"
        {vgs nfet_g5v0d10v5 tt 27 1 dense} "density 'dense' is not a number"
        {early pfet_g5v0d10v5 tt 27 short 1e-8} "length 'short' is not a number"
        {vt pfet_g5v0d10v5 tt 27 wide 1} "width 'wide' is not a number"
        {sigma_vt nfet_g5v0d10v5 tt 27 big} "area 'big' is not a number"
        {ron pfet_g5v0d10v5 tt 27 3 4 mid} "input 'mid' is not a number"
        {ron pfet_g5v0d10v5 tt 27 high 4 1} "drive 'high' is not a number"
        {ron_tg tt 27 3 4 wide 1} "pfet width 'wide' is not a number"
        {ron_tg_max tt 27 3 4 4 0.5 top} "high input 'top' is not a number"
        {junction_cap diode_pw2nd_05v5 tt 27 1 100 long} "perimeter 'long' is not a number"
        {gmid nfet_g5v0d10v5 tt warm 1 1e-8} "temperature 'warm' is not a number"
    } {
        catch {::ladis::tables::[lindex $call 0] {*}[lrange $call 1 end]} result
        if {$result ne "tables: $message"} {
            lappend wrong "$call: $result"
        }
    }
    set wrong
} -result {}

# transistor and capacitance table files

test tables-fet-missing "a missing transistor table is refused" -setup {
    use $scratch
} -body {
    ::ladis::tables::vt nfet_g5v0d10v5 tt 27 2 1
} -cleanup {
    use $cases
} -returnCodes error -match glob -result "tables: no table nfet_g5v0d10v5 (*missing)"

test tables-tg-missing "ron_tg without the pfet table is refused" -setup {
    use $scratch
    write nfet_g5v0d10v5 [case_text nfet_g5v0d10v5]
} -body {
    ::ladis::tables::ron_tg tt 27 3 4 4 1
} -cleanup {
    clear
    use $cases
} -returnCodes error -match glob -result "tables: no table pfet_g5v0d10v5 (*missing)"

test tables-fet-cut "a transistor table cut short is refused" -setup {
    use $scratch
    set text [case_text nfet_g5v0d10v5]
    write nfet_g5v0d10v5 [string range $text 0 [expr {[string length $text]/2}]]
} -body {
    ::ladis::tables::load nfet_g5v0d10v5
} -cleanup {
    clear
    use $cases
} -returnCodes error -match glob -result "*nfet_g5v0d10v5.tcl is not a Tcl dict"

test tables-fet-word "a transistor table with a word for a number is refused" -setup {
    use $scratch
    write nfet_g5v0d10v5 [string map {"0.014 0.006 0.001" "low 0.006 0.001"} [case_text nfet_g5v0d10v5]]
} -body {
    ::ladis::tables::load nfet_g5v0d10v5
} -cleanup {
    clear
    use $cases
} -returnCodes error -match glob -result "*non-number 'low' for sigma at tt 27 C"

test tables-fet-short-list "a vt list of the wrong length is refused" -setup {
    use $scratch
    write pfet_g5v0d10v5 [string map {"{1.1 1.08 1.04}" "{1.1 1.08}"} [case_text pfet_g5v0d10v5]]
} -body {
    ::ladis::tables::load pfet_g5v0d10v5
} -cleanup {
    clear
    use $cases
} -returnCodes error -match glob -result "*has 2 vt values at length 1 tt 27 C, expected 3"

test tables-early-missing "a transistor point without early is refused" -setup {
    use $scratch
    write nfet_g5v0d10v5 [string map {"        early {0.5 {3.5 4.5 7.5} 1 {7 9 15} 4 {22 33 45}}\n" ""} [case_text nfet_g5v0d10v5]]
} -body {
    ::ladis::tables::load nfet_g5v0d10v5
} -cleanup {
    clear
    use $cases
} -returnCodes error -match glob -result "*has no points ss 85 early 0.5"

test tables-early-short-list "an early list of the wrong length is refused" -setup {
    use $scratch
    write pfet_g5v0d10v5 [string map {"1 {6 8 12}" "1 {6 8}"} [case_text pfet_g5v0d10v5]]
} -body {
    ::ladis::tables::load pfet_g5v0d10v5
} -cleanup {
    clear
    use $cases
} -returnCodes error -match glob -result "*has 2 early values at length 1 tt 27 C, expected 3"

test tables-early-garbled "an early list that is not a list is refused" -setup {
    use $scratch
    write pfet_g5v0d10v5 [string map {"1 {6 8 12}" "1 {6 \"8 12}"} [case_text pfet_g5v0d10v5]]
} -body {
    ::ladis::tables::load pfet_g5v0d10v5
} -cleanup {
    clear
    use $cases
} -returnCodes error -match glob -result "*has a garbled list of early values at length 1 tt 27 C, expected 3"

test tables-early-word "a word for an Early voltage is refused" -setup {
    use $scratch
    write nfet_g5v0d10v5 [string map {"{8 10 16}" "{8 ten 16}"} [case_text nfet_g5v0d10v5]]
} -body {
    ::ladis::tables::load nfet_g5v0d10v5
} -cleanup {
    clear
    use $cases
} -returnCodes error -match glob -result "*non-number 'ten' for early at length 1 tt 27 C"

test tables-early-negative "a negative Early voltage is refused" -setup {
    use $scratch
    write nfet_g5v0d10v5 [string map {"4 {20 30 42}" "4 {20 -30 42}"} [case_text nfet_g5v0d10v5]]
} -body {
    ::ladis::tables::load nfet_g5v0d10v5
} -cleanup {
    clear
    use $cases
} -returnCodes error -match glob -result "*has -30 for early at length 4 tt 85 C, expected a positive number"

test tables-fet-point "a transistor table missing a grid point is refused" -setup {
    use $scratch
    write nfet_g5v0d10v5 [string map {"{ss 85}" "{ss 86}"} [case_text nfet_g5v0d10v5]]
} -body {
    ::ladis::tables::load nfet_g5v0d10v5
} -cleanup {
    clear
    use $cases
} -returnCodes error -match glob -result "*has no points ss 85"

test tables-fet-polarity "an nfet table that says p is refused" -setup {
    use $scratch
    write nfet_g5v0d10v5 [string map {"polarity n" "polarity p"} [case_text nfet_g5v0d10v5]]
} -body {
    ::ladis::tables::load nfet_g5v0d10v5
} -cleanup {
    clear
    use $cases
} -returnCodes error -match glob -result "*has polarity 'p', expected n"

test tables-cj-missing "a diode point without cj is refused" -setup {
    use $scratch
    write diode_pw2nd_05v5 [string map {"cj {{0 1.2e-15 1.2e-16} {1 8e-16 8e-17} {3 6e-16 6e-17}}" ""} [case_text diode_pw2nd_05v5]]
} -body {
    ::ladis::tables::load diode_pw2nd_05v5
} -cleanup {
    clear
    use $cases
} -returnCodes error -match glob -result "*has no points tt 85 cj"

test tables-cj-short-list "a cj list of the wrong length is refused" -setup {
    use $scratch
    write diode_pw2nd_05v5 [string map {" {3 4e-16 4e-17}" ""} [case_text diode_pw2nd_05v5]]
} -body {
    ::ladis::tables::load diode_pw2nd_05v5
} -cleanup {
    clear
    use $cases
} -returnCodes error -match glob -result "*has 2 cj entries at tt 27 C, expected 3"

test tables-cj-biases "a diode table without capacitance biases is refused" -setup {
    use $scratch
    write diode_pw2nd_05v5 [string map {"biases {0 1 3} " ""} [case_text diode_pw2nd_05v5]]
} -body {
    ::ladis::tables::load diode_pw2nd_05v5
} -cleanup {
    clear
    use $cases
} -returnCodes error -match glob -result "*has no capacitance biases"

file delete -force $scratch
cleanupTests
