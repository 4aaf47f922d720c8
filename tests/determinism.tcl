# Two generations from one spec, byte for byte: tclsh tests/determinism.tcl -build DIR -tables DIR

namespace eval ::determinism {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # what the second generation copies to run from another place
    variable sources {Makefile ladis layout specs}
    # one file of each view group must be there in both generations
    variable expected {views/blocks/*/sizes.tcl views/blocks/*/*.sch views/blocks/*/*.sym
        views/blocks/*/*.spice views/blocks/*/*.sp views/lef/*.lef */*.gds}
}

# relative paths of every file under folder, sorted
proc ::determinism::files {folder {prefix ""}} {
    set found {}
    foreach path [glob -nocomplain -directory [file join $folder $prefix] *] {
        set name [expr {$prefix eq "" ? [file tail $path] : "$prefix/[file tail $path]"}]
        if {[file isdirectory $path]} {
            lappend found {*}[files $folder $name]
        } elseif {[file isfile $path]} {
            lappend found $name
        } else {
            error "determinism: $name is neither a file nor a folder"
        }
    }
    return [lsort $found]
}

proc ::determinism::contents {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# offset from 0 and line from 1 at which two strings part
proc ::determinism::parting {first second} {
    set length [expr {min([string length $first], [string length $second])}]
    set at 0
    while {$at < $length && [string index $first $at] eq [string index $second $at]} {
        incr at
    }
    set line [expr {[regexp -all \n [string range $first 0 [expr {$at - 1}]]] + 1}]
    return [list $at $line]
}

# the two folders agree file by file, or an error names the first that does not
proc ::determinism::compare {one two expected} {
    foreach folder [list $one $two] {
        if {![file isdirectory $folder]} {
            error "determinism: generation folder $folder is missing"
        }
    }
    set names_one [files $one]
    set names_two [files $two]
    if {[llength $names_one] == 0 && [llength $names_two] == 0} {
        error "determinism: neither generation wrote a file"
    }
    foreach pattern $expected {
        foreach {folder names} [list $one $names_one $two $names_two] {
            if {[lsearch -glob $names $pattern] < 0} {
                error "determinism: no file $pattern in $folder"
            }
        }
    }

    set problems {}
    foreach name [lsort -unique [concat $names_one $names_two]] {
        set in_one [expr {[lsearch -exact -sorted $names_one $name] >= 0}]
        set in_two [expr {[lsearch -exact -sorted $names_two $name] >= 0}]
        if {!$in_one || !$in_two} {
            lappend problems "$name is only in [expr {$in_one ? $one : $two}]"
            continue
        }
        set first [contents [file join $one $name]]
        set second [contents [file join $two $name]]
        if {$first ne $second} {
            lassign [parting $first $second] at line
            lappend problems "$name differs at byte offset $at (line $line)"
        }
    }
    if {[llength $problems] > 0} {
        set text "determinism: [lindex $problems 0]"
        if {[llength $problems] > 1} {
            append text "\ndeterminism: [expr {[llength $problems] - 1}] more files differ:"
            foreach problem [lrange $problems 1 end] {
                append text "\n  $problem"
            }
        }
        error $text
    }
    return [llength $names_one]
}

# size, netlist, layout and LEF of the project at root into one build folder
proc ::determinism::generate {root build tables log} {
    set command [list make -C $root BUILD=$build TABLES=$tables netlist layout]
    if {[catch {exec {*}$command >$log 2>@1} message]} {
        set channel [open $log]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        error "determinism: generation into $build failed: [join [lrange $lines end-9 end] \n]"
    }
}

proc ::determinism::run {args} {
    set usage "usage: determinism.tcl -build DIR -tables DIR"
    if {[llength $args] != 4} {
        error $usage
    }
    set options {}
    foreach {key value} $args {
        if {$key ni {-build -tables}} {
            error "determinism: unknown option $key; $usage"
        }
        dict set options $key [file normalize $value]
    }
    if {[dict size $options] != 2} {
        error $usage
    }
    set build [dict get $options -build]
    set tables [dict get $options -tables]
    if {![file isdirectory $tables]} {
        error "determinism: table folder $tables is missing"
    }

    # The second generation runs from a copy of the sources, so a view that
    # carries the project's own path differs too.
    variable root
    variable sources
    file delete -force $build
    set copy [file join $build source]
    file mkdir $copy
    foreach part $sources {
        file copy [file join $root $part] [file join $copy $part]
    }
    generate $root [file join $build one] $tables [file join $build one.log]
    generate $copy [file join $build two] $tables [file join $build two.log]
    variable expected
    return [compare [file join $build one] [file join $build two] $expected]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::determinism::run {*}$::argv} result]} {
        puts stderr $result
        exit 1
    }
    puts "determinism: $result files byte-identical in two generations"
}
