# Spec reader: a Tcl dict of the input pin's requirements, checked whole

namespace eval ::ladis::spec {
    # One row per number, in the order each field lists them. A rule is
    # {range LOW HIGH} (closed), positive (above zero) or {integer LOW HIGH}.
    # Temperatures stay on the characterisation grid (0..85 C) and the rail
    # within the chip's supply range, so no spec ever needs new tables.
    # input_range is held between 0 and the rail further down.
    variable grid {
        rail               {}           V      {range 3.0 3.6}
        input_range        low          V      {range 0 3.6}
        input_range        high         V      {range 0 3.6}
        leakage_limit      {}           A      positive
        temperature        {}           C      {range 0 85}
        hot_leakage_limit  current      A      positive
        hot_leakage_limit  temperature  C      {range 0 85}
        wake_time          {}           s      positive
        clamp_current      current      A      positive
        clamp_current      duration     s      positive
        supply_current     active       A      positive
        supply_current     standby      A      positive
        mux_ways           {}           count  {integer 2 16}
        load_capacitance   {}           F      positive
        settling_accuracy  lsb          LSB    positive
        settling_accuracy  bits         bits   {integer 1 16}
        slot_time          {}           s      positive
    }

    # Decimal only: Tcl would read 010 as octal and 0x10 as hex.
    variable number {^[+-]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

proc ::ladis::spec::fields {} {
    variable grid
    set result {}
    foreach {field element unit rule} $grid {
        dict lappend result $field [list $element $unit $rule]
    }
    return $result
}

proc ::ladis::spec::where {source} {
    return [expr {$source eq "" ? "spec" : "spec $source"}]
}

proc ::ladis::spec::refuse {source field message} {
    return -code error -errorcode {LADIS SPEC FIELD} "[where $source]: field $field: $message"
}

proc ::ladis::spec::refuse_file {source message} {
    return -code error -errorcode {LADIS SPEC FILE} "[where $source]: $message"
}

proc ::ladis::spec::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        refuse_file $path "cannot read the file"
    }
    if {[catch {
        set channel [open $path r]
        fconfigure $channel -encoding utf-8
        set text [::read $channel]
        close $channel
    } message]} {
        refuse_file $path "cannot read the file: $message"
    }

    set body {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "#"} continue
        append body $line \n
    }

    if {[catch {llength $body} count]} {
        refuse_file $path "not a dict: $count"
    }
    if {$count % 2 != 0} {
        refuse_file $path "not a dict: $count words, expected name and value pairs"
    }
    set seen {}
    foreach {key value} $body {
        if {[dict exists $seen $key]} {
            refuse $path $key "given twice"
        }
        dict set seen $key 1
    }
    return [validate $body $path]
}

proc ::ladis::spec::number {source field element text} {
    variable number
    set label [expr {$element eq "" ? "" : "$element "}]
    if {![regexp $number $text]} {
        refuse $source $field "${label}is not a number: '$text'"
    }
    set value [expr {double($text)}]
    if {abs($value) == Inf} {
        refuse $source $field "${label}is not finite: '$text'"
    }
    return $value
}

proc ::ladis::spec::check_rule {source field element unit rule text value} {
    set label [expr {$element eq "" ? "" : "$element "}]
    switch -- [lindex $rule 0] {
        range {
            lassign $rule - low high
            if {$value < $low || $value > $high} {
                refuse $source $field "$label$text $unit is outside $low..$high $unit"
            }
        }
        positive {
            if {$value <= 0} {
                refuse $source $field "$label$text $unit must be above zero"
            }
        }
        integer {
            lassign $rule - low high
            if {![regexp {^[+-]?(0|[1-9][0-9]*)$} $text]} {
                refuse $source $field "$label$text is not a whole number"
            }
            if {$value < $low || $value > $high} {
                refuse $source $field "$label$text is outside $low..$high"
            }
        }
        default {
            error "spec grid: unknown rule '$rule' for $field"
        }
    }
}

proc ::ladis::spec::validate {spec {source {}}} {
    set fields [fields]

    if {[catch {dict size $spec}]} {
        refuse_file $source "not a dict"
    }
    foreach key [dict keys $spec] {
        if {![dict exists $fields $key]} {
            refuse $source $key "unknown field"
        }
    }
    set missing {}
    foreach field [dict keys $fields] {
        if {![dict exists $spec $field]} {
            lappend missing $field
        }
    }
    if {[llength $missing] == 1} {
        refuse $source [lindex $missing 0] "missing"
    } elseif {[llength $missing] > 1} {
        return -code error -errorcode {LADIS SPEC FIELD} \
            "[where $source]: fields [join $missing {, }]: missing"
    }

    # shape, then each number against its rule
    set result {}
    dict for {field elements} $fields {
        set text [dict get $spec $field]
        set units [lmap element $elements {lindex $element 1}]
        if {[catch {llength $text} count]} {
            refuse $source $field "not a list of numbers: $count"
        }
        if {$count != [llength $elements]} {
            set shape [expr {[llength $elements] == 1 ? "1 number [lindex $units 0]" \
                : "[llength $elements] numbers {$units}"}]
            refuse $source $field "expected $shape, got $count"
        }
        foreach element $elements item $text {
            lassign $element name unit rule
            set value [number $source $field $name $item]
            check_rule $source $field $name $unit $rule $item $value
        }
        dict set result $field $text
    }

    # rules across fields
    lassign [dict get $result input_range] low high
    set rail [dict get $result rail]
    if {$low >= $high} {
        refuse $source input_range "low $low V must be below high $high V"
    }
    if {$high > $rail} {
        refuse $source input_range "high $high V is above the rail $rail V"
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh ladis/spec.tcl SPEC"
        exit 2
    }
    if {[catch {::ladis::spec::read [lindex $argv 0]} result]} {
        puts stderr $result
        exit 1
    }
    dict for {field value} $result {
        puts [format "%-18s %s" $field $value]
    }
}
