# Tests of the spec reader

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root ladis spec.tcl]
set cases [file join $root tests cases]
set sensor_file [file join $root specs sensor_input.tcl]
set sensor [::ladis::spec::read $sensor_file]

# errorcode and message of a refusal, or "accepted"
proc refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return accepted
    }
    return [list [dict get $options -errorcode] $message]
}

# the sensor spec with some fields set to other values
proc changed {args} {
    set spec [dict merge $::sensor $args]
    return [refusal {::ladis::spec::validate $spec}]
}

proc without {field} {
    return [refusal {::ladis::spec::validate [dict remove $::sensor $field]}]
}

# sensor spec
test spec-1.1 {the sensor spec reads with every field} -body {
    dict keys $sensor
} -result {rail input_range leakage_limit temperature hot_leakage_limit wake_time clamp_current supply_current mux_ways load_capacitance settling_accuracy slot_time}

test spec-1.2 {the sensor spec holds the sensor values} -body {
    list [dict get $sensor rail] [dict get $sensor input_range] \
        [dict get $sensor hot_leakage_limit] [dict get $sensor settling_accuracy]
} -result {3.3 {0.5 2.8} {100e-12 85} {0.5 12}}

test spec-1.3 {comment lines are dropped, indented ones too} -body {
    expr {[::ladis::spec::read [file join $cases spec_comments.tcl]] eq $sensor}
} -result 1

test spec-1.4 {validate takes a dict in any key order} -body {
    set reversed {}
    foreach key [lreverse [dict keys $sensor]] {
        dict set reversed $key [dict get $sensor $key]
    }
    expr {[::ladis::spec::validate $reversed] eq $sensor}
} -result 1

test spec-1.5 {reading writes nothing into the working folder} -setup {
    set folder [file join $root build tests spec_quiet]
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    cd $folder
} -body {
    ::ladis::spec::read $sensor_file
    catch {::ladis::spec::read [file join $cases spec_garbled.tcl]}
    catch {::ladis::spec::read [file join $cases nokit.tcl]}
    glob -nocomplain -directory $folder *
} -cleanup {
    cd $here
    file delete -force $folder
} -result {}

# missing and unknown fields
set number 0
foreach field [dict keys $sensor] {
    test spec-2.[incr number] "missing $field is refused by name" -body {
        without $field
    } -match glob -result [list {LADIS SPEC FIELD} "spec: field $field: missing"]
}

test spec-2.20 {several missing fields are named together} -body {
    refusal {::ladis::spec::validate [dict remove $sensor rail slot_time]}
} -result {{LADIS SPEC FIELD} {spec: fields rail, slot_time: missing}}

test spec-2.21 {an unknown field is refused by name} -body {
    refusal {::ladis::spec::validate [dict merge $sensor {rail_max 3.6}]}
} -result {{LADIS SPEC FIELD} {spec: field rail_max: unknown field}}

test spec-2.22 {a duplicated key is refused by name} -body {
    refusal {::ladis::spec::read [file join $cases spec_duplicate.tcl]}
} -match glob -result {{LADIS SPEC FIELD} {spec */spec_duplicate.tcl: field rail: given twice}}

# garbled numbers
test spec-3.1 {a garbled number in the file is refused by name} -body {
    refusal {::ladis::spec::read [file join $cases spec_garbled.tcl]}
} -match glob -result {{LADIS SPEC FIELD} {spec */spec_garbled.tcl: field rail: is not a number: '3.3x'}}

test spec-3.2 {a garbled number inside a list} -body {
    changed clamp_current {0.5 100e-9s}
} -result {{LADIS SPEC FIELD} {spec: field clamp_current: duration is not a number: '100e-9s'}}

set number 2
foreach {field value} {
    rail NaN  rail Inf  leakage_limit -Inf  wake_time 1e999  slot_time nan
} {
    test spec-3.[incr number] "$field $value is refused" -body {
        changed $field $value
    } -match glob -result [list {LADIS SPEC FIELD} "spec: field $field: is not *: '$value'"]
}

foreach {field value} {rail 0x3  mux_ways 010  rail {}  rail 3,3  rail 1e} {
    test spec-3.[incr number] "$field '$value' is not a decimal number" -body {
        lindex [changed $field [list $value]] 1
    } -match glob -result "spec: field $field: *"
}

test spec-3.20 {a value with a nested list is refused} -body {
    lindex [changed input_range {{0.5 1} 2.8}] 1
} -result {spec: field input_range: low is not a number: '0.5 1'}

# list lengths
set number 0
dict for {field elements} [::ladis::spec::fields] {
    set count [llength $elements]
    set good [dict get $sensor $field]
    set units [lmap element $elements {lindex $element 1}]
    set shape [expr {$count == 1 ? "1 number $units" : "$count numbers {$units}"}]
    test spec-4.[incr number] "$field with one number too many" -body {
        changed $field [concat $good [lindex $good end]]
    } -result [list {LADIS SPEC FIELD} "spec: field $field: expected $shape, got [expr {$count + 1}]"]
    test spec-4.[incr number] "$field with one number too few" -body {
        changed $field [lrange $good 1 end]
    } -result [list {LADIS SPEC FIELD} "spec: field $field: expected $shape, got [expr {$count - 1}]"]
}

test spec-4.30 {the length message gives the units} -body {
    lindex [changed clamp_current {0.5 100e-9 1}] 1
} -result {spec: field clamp_current: expected 2 numbers {A s}, got 3}

# grid and physical range, just past each limit and on it
set number 0
foreach {field value verdict} {
    temperature        85.1                 refused
    temperature        -0.1                 refused
    temperature        85                   accepted
    temperature        0                    accepted
    rail               2.99                 refused
    rail               3.61                 refused
    rail               3.0                  accepted
    rail               3.6                  accepted
    hot_leakage_limit  {100e-12 85.1}       refused
    hot_leakage_limit  {100e-12 -0.1}       refused
    hot_leakage_limit  {100e-12 0}          accepted
    hot_leakage_limit  {0 85}               refused
    input_range        {-0.01 2.8}          refused
    input_range        {0 2.8}              accepted
    input_range        {2.8 2.8}            refused
    input_range        {2.8 0.5}            refused
    input_range        {0.5 3.31}           refused
    input_range        {0.5 3.3}            accepted
    leakage_limit      0                    refused
    leakage_limit      -10e-12              refused
    leakage_limit      1e-15                accepted
    wake_time          0                    refused
    clamp_current      {-0.5 100e-9}        refused
    clamp_current      {0.5 0}              refused
    supply_current     {3e-6 0}             refused
    supply_current     {0 20e-9}            refused
    load_capacitance   -4e-12               refused
    slot_time          0.0                  refused
    mux_ways           1                    refused
    mux_ways           17                   refused
    mux_ways           2                    accepted
    mux_ways           16                   accepted
    mux_ways           8.0                  refused
    mux_ways           8.5                  refused
    settling_accuracy  {0.5 0}              refused
    settling_accuracy  {0.5 17}             refused
    settling_accuracy  {0.5 16}             accepted
    settling_accuracy  {0.5 1}              accepted
    settling_accuracy  {0 12}               refused
    settling_accuracy  {0.5 12.5}           refused
} {
    set expected [expr {$verdict eq "accepted" ? "accepted" \
        : [list {LADIS SPEC FIELD} "spec: field $field: *"]}]
    test spec-5.[incr number] "$field {$value} is $verdict" -body {
        changed $field $value
    } -match glob -result $expected
}

test spec-5.50 {a rail below the input range refuses input_range} -body {
    changed rail 3.0 input_range {0.5 3.2}
} -result {{LADIS SPEC FIELD} {spec: field input_range: high 3.2 V is above the rail 3.0 V}}

test spec-5.51 {an out-of-grid message gives the value and the grid} -body {
    lindex [changed temperature 85.1] 1
} -result {spec: field temperature: 85.1 C is outside 0..85 C}

# files
test spec-6.1 {a missing file is refused by name} -body {
    refusal {::ladis::spec::read [file join $cases nokit.tcl]}
} -match glob -result {{LADIS SPEC FILE} {spec */nokit.tcl: cannot read the file}}

test spec-6.2 {a folder is no spec file} -body {
    lindex [refusal {::ladis::spec::read $cases}] 0
} -result {LADIS SPEC FILE}

test spec-6.3 {words that do not pair up are no dict} -body {
    refusal {::ladis::spec::read [file join $cases spec_odd.tcl]}
} -match glob -result {{LADIS SPEC FILE} {spec */spec_odd.tcl: not a dict: 23 words*}}

test spec-6.4 {an unbalanced brace is no dict} -body {
    refusal {::ladis::spec::read [file join $cases spec_unbalanced.tcl]}
} -match glob -result {{LADIS SPEC FILE} {spec */spec_unbalanced.tcl: not a dict: *}}

test spec-6.5 {validate refuses a value that is no dict} -body {
    refusal {::ladis::spec::validate {rail 3.3 input_range}}
} -result {{LADIS SPEC FILE} {spec: not a dict}}

cleanupTests
