package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root ladis tables.tcl]

set committed [file join $root char]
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

file delete -force $scratch
cleanupTests
