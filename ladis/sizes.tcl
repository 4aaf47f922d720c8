# Reader of a block's sizes.tcl, shared by ladis and the layout scripts

namespace eval ::ladis::sizes {}

# a Tcl dict after its comment lines
proc ::ladis::sizes::read {path} {
    if {![file exists $path]} {
        return -code error "sizes file $path not found; run the size step first"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    set body {}
    foreach line [split $text \n] {
        if {[string match {#*} [string trimleft $line]]} continue
        append body $line \n
    }
    if {[catch {dict size $body}]} {
        return -code error "sizes file $path is not a dict"
    }
    return $body
}
