# Signed-off netlist: signoff's extraction with rs_int of each kit diode in Ohm*um^2

namespace eval ::ladis::extract {
    # The cards give rs_int in Ohm*m^2, but the extraction writes the area
    # in um^2, which leaves a 2000 um^2 diode with 0.5 pOhm in series and
    # resistor-fed nodes solving wrong. These are the cards' values without
    # the 1e-12.
    variable rs_int {
        sky130_fd_pr__diode_pw2nd_05v5  981
        sky130_fd_pr__diode_pd2nw_05v5  600
    }
    variable marker "* ladis/extract.tcl:"
    # Below this an area is no um^2 figure (the smallest drawn diode is 0.2 um^2).
    variable area_floor 0.1
    variable number {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

proc ::ladis::extract::refuse {path line message} {
    set where [expr {$line eq "" ? $path : "$path:$line"}]
    return -code error -errorcode {LADIS EXTRACT} "extract $where: $message"
}

# Tokens of one logical line, with "name = value" closed up to "name=value"
proc ::ladis::extract::tokens {text} {
    set text [regsub -all {\s*=\s*} $text =]
    return [regexp -all -inline {[^\s=]+=(?:\{[^\}]*\}|'[^']*'|"[^"]*"|\S+)|\S+} $text]
}

# Instance name, nodes, model and parameters of a kit diode line
proc ::ladis::extract::parse {text} {
    variable rs_int
    variable number
    variable area_floor

    if {[regexp {[$;]} $text]} {
        error "inline comment"
    }
    set positional {}
    set parameters {}
    foreach token [tokens $text] {
        if {[regexp {^([^=]+)=(.*)$} $token -> key value]} {
            set key [string tolower $key]
            if {[dict exists $parameters $key]} {
                error "parameter $key given twice"
            }
            dict set parameters $key $value
        } elseif {[dict size $parameters] > 0} {
            error "'$token' after the parameters"
        } else {
            lappend positional $token
        }
    }
    if {![string match -nocase x* [lindex $positional 0]]} {
        error "not a subcircuit instance"
    }
    if {[llength $positional] != 4} {
        error "expected name, anode, cathode and model, got [llength $positional] words"
    }
    set model [string tolower [lindex $positional 3]]
    if {![dict exists $rs_int $model]} {
        error "model [lindex $positional 3] has no known rs_int"
    }
    foreach key {area perim} {
        if {![dict exists $parameters $key]} {
            error "no $key"
        }
        set value [dict get $parameters $key]
        if {![regexp $number $value] || [scan $value %g] <= 0} {
            error "$key '$value' is not a plain positive number"
        }
    }
    if {[scan [dict get $parameters area] %g] < $area_floor} {
        error "area [dict get $parameters area] is not in um^2"
    }
    return [list name [lindex $positional 0] model $model parameters $parameters]
}

# Indices of the physical lines of each logical line. Comment and blank
# lines neither start nor end one, as in ngspice.
proc ::ladis::extract::group {lines path} {
    set groups {}
    set current {}
    set index 0
    foreach line $lines {
        set bare [string trimright $line \r]
        set first [string index [string trimleft $bare] 0]
        if {$index == 0 || $first eq "" || $first eq "*"} {
            # title, blank or comment
        } elseif {[string index $bare 0] eq "+"} {
            if {$current eq ""} {
                refuse $path [expr {$index + 1}] "continuation line with no line to continue"
            }
            lappend current $index
        } else {
            if {$current ne ""} {
                lappend groups $current
            }
            set current [list $index]
        }
        incr index
    }
    if {$current ne ""} {
        lappend groups $current
    }
    return $groups
}

proc ::ladis::extract::fix {input output args} {
    variable rs_int
    variable marker

    set allow_none 0
    foreach option $args {
        switch -- $option {
            -allow-none {set allow_none 1}
            default {return -code error "extract: unknown option $option"}
        }
    }

    if {![file isfile $input] || ![file readable $input]} {
        refuse $input "" "no such netlist"
    }
    set channel [open $input rb]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        refuse $input "" "empty netlist"
    }

    set lines [split $text \n]
    set count 0
    foreach indices [group $lines $input] {
        set physical [lmap index $indices {string trimright [lindex $lines $index] \r}]
        set logical [join [lmap line $physical {regsub {^\+} $line {}}] " "]
        if {![regexp -nocase {(^|\s|=)sky130_fd_pr__diode_} $logical]} continue

        set number [expr {[lindex $indices 0] + 1}]
        if {[catch {parse $logical} instance]} {
            refuse $input $number "cannot parse the kit diode line: $instance"
        }
        set value [dict get $rs_int [dict get $instance model]]

        # replace the value where it stands, or add it to the last line
        set pattern {(?i)(^\+?|\s)(rs_int\s*=\s*)(\{[^\}]*\}|'[^']*'|"[^"]*"|[^\s]+)}
        set replaced 0
        foreach index $indices {
            set line [lindex $lines $index]
            if {[regexp $pattern $line]} {
                lset lines $index [regsub $pattern $line "\\1\\2$value"]
                incr replaced
            }
        }
        if {$replaced == 0} {
            set last [lindex $indices end]
            set line [lindex $lines $last]
            regexp {^(.*?)(\s*)(\r?)$} $line -> body space ending
            lset lines $last "$body rs_int=$value$space$ending"
        }
        incr count
    }

    if {$count == 0 && !$allow_none} {
        refuse $input "" "no sky130_fd_pr__diode_pw2nd_05v5 or sky130_fd_pr__diode_pd2nw_05v5 instance"
    }

    # one note after the title, replacing that of an earlier pass
    set ending [expr {[string index [lindex $lines 0] end] eq "\r" ? "\r" : ""}]
    set values [join [lmap {model value} $rs_int {string cat "$model $value"}] ", "]
    set note "$marker rs_int given in Ohm*um^2 on $count kit diodes ($values)$ending"
    if {[string match "$marker*" [lindex $lines 1]]} {
        lset lines 1 $note
    } else {
        set lines [linsert $lines 1 $note]
    }

    file mkdir [file dirname [file normalize $output]]
    set temporary $output.tmp[pid]
    set channel [open $temporary wb]
    puts -nonewline $channel [join $lines \n]
    close $channel
    file rename -force $temporary $output
    return $count
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [lsearch -all -inline $argv -*]
    set paths [lsearch -all -inline -not $argv -*]
    if {[llength $paths] != 2} {
        puts stderr "usage: tclsh ladis/extract.tcl ?-allow-none? IN OUT"
        exit 2
    }
    if {[catch {::ladis::extract::fix {*}$paths {*}$options} result]} {
        puts stderr $result
        exit 1
    }
    puts "[lindex $paths 1]: rs_int set on $result kit diodes"
}
