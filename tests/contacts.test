# Contacts of a drawn diode unit against the sizing step's count

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root ladis size_clamp.tcl]

proc drawn_counts {} {
    global root env
    set folder [file join $root build tests contacts.[pid]]
    file delete -force $folder
    file mkdir $folder
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec sh -c "cd '$folder' && magic -dnull -noconsole -rcfile '$rcfile' '[file join $root tests cases contacts_unit.tcl]' </dev/null >magic.log 2>&1"
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
    set counts {}
    foreach cell {pd2nw pw2nd} {
        dict set counts $cell [exec $python [file join $root tests cases contacts_count.py] [file join $folder $cell.gds]]
    }
    file delete -force $folder
    return $counts
}

set drawn [drawn_counts]

test contacts-pd2nw {a drawn diode_pd2nw_05v5 unit has the contacts that sizing counts} -body {
    dict get $drawn pd2nw
} -result [::ladis::size_clamp::unit_contacts 1.0 40.0]

test contacts-pw2nd {a drawn diode_pw2nd_05v5 unit has the contacts that sizing counts} -body {
    dict get $drawn pw2nd
} -result [::ladis::size_clamp::unit_contacts 1.0 40.0]

cleanupTests
