# Magic helpers shared by the block layout scripts

namespace eval layout {
    variable cuts_drawn {}

    # cut rules of the sky130A cifoutput style: border, size, space (um)
    variable cut_rules {
        licon {0.0 0.17 0.17}
        mcon  {0.0 0.17 0.19}
        via1  {0.055 0.15 0.17}
        via2  {0.04 0.2 0.2}
        via3  {0.06 0.2 0.2}
        via4  {0.19 0.8 0.8}
    }

    # Diode arrays are drawn with doverlap 1, so neighbouring units share
    # one tap row: diffusion to tap, the tap contact and tap to diffusion.
    variable diode_margin 0.85
    # unit diffusion to the middle and to the outer edge of its tap row,
    # and to the edge of the generator's well
    variable tap_middle 0.425
    variable tap_reach 0.51
    variable well_reach 0.69
}

# Magic goes on after a script error and exits 0, so a check stops it here.
proc layout::fail {message} {
    puts stderr $message
    exit 1
}

proc layout::grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc layout::um {value} {
    return [format %.3fum [grid $value]]
}

proc layout::to_box {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

proc layout::rect {layers x1 y1 x2 y2} {
    to_box $x1 $y1 $x2 $y2
    foreach layer $layers {
        paint $layer
    }
}

proc layout::clear {layers x1 y1 x2 y2} {
    to_box $x1 $y1 $x2 $y2
    foreach layer $layers {
        erase $layer
    }
}

# cuts that Magic writes in one contact rectangle
proc layout::cut_count {kind x1 y1 x2 y2} {
    variable cut_rules
    lassign [dict get $cut_rules $kind] border size space
    set count 1
    foreach length [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]] {
        set n [expr {int(floor(($length - 2 * $border + $space) / ($size + $space) + 1e-4))}]
        set count [expr {$count * max($n, 0)}]
    }
    return $count
}

# Paint one contact rectangle and add its cuts to a named tally.
proc layout::contact {type kind tally x1 y1 x2 y2} {
    variable cuts_drawn
    rect $type $x1 $y1 $x2 $y2
    set count [cut_count $kind $x1 $y1 $x2 $y2]
    if {$tally ne ""} {
        dict incr cuts_drawn "$tally $kind" $count
    }
    return $count
}

proc layout::tally {name kind count} {
    variable cuts_drawn
    dict incr cuts_drawn "$name $kind" $count
}

# Draw a generator cell as instance `instance`, turned by 90 degrees with
# the lower-left of its extent at (x, y), and return its definition.
proc layout::place {instance device parameters x y} {
    box values 0 0 0 0
    magic::gencell sky130::$device $instance {*}$parameters
    set cell [instance list celldef $instance]
    select cell $instance
    delete
    put $cell $instance $x $y
    return $cell
}

# One more use of a cell, turned like those of `place`
proc layout::put {cell instance x y} {
    getcell $cell 90 child 0 0 parent 0 0
    identify $instance
    select cell $instance
    move to [um $x] [um $y]
    select clear
}

# Extent of a placed cell in um
proc layout::turned_bbox {instance} {
    select cell $instance
    set values [box values]
    select clear
    return [lmap value $values {expr {$value * 0.005}}]
}

# Diode array drawn by the generator and turned by 90 degrees, so each
# unit lies with its length l along x. Rows come from nx, columns from ny.
# x0 y0 x1 y1 bound the unit diffusions.
proc layout::diode_array {name entry x0 y0} {
    variable diode_margin
    set w [dict get $entry w]
    set l [dict get $entry l]
    set nx [dict get $entry nx]
    set ny [dict get $entry ny]
    foreach value [list $w $l] {
        if {abs($value * 100 - round($value * 100)) > 1e-6} {
            fail "$name: w and l must lie on a 0.01 um grid, not $value"
        }
    }
    set pitch_x [expr {$l + $diode_margin}]
    set pitch_y [expr {$w + $diode_margin}]
    set width [expr {($ny - 1) * $pitch_x + $l}]
    set height [expr {($nx - 1) * $pitch_y + $w}]
    return [dict create name $name model [dict get $entry model] \
        w $w l $l rows $nx columns $ny pitch_x $pitch_x pitch_y $pitch_y \
        x0 $x0 y0 $y0 x1 [expr {$x0 + $width}] y1 [expr {$y0 + $height}] \
        cx [expr {$x0 + $width / 2.0}] cy [expr {$y0 + $height / 2.0}]]
}

proc layout::array_outline {array margin} {
    dict with array {
        return [list [expr {$x0 - $margin}] [expr {$y0 - $margin}] \
            [expr {$x1 + $margin}] [expr {$y1 + $margin}]]
    }
}

proc layout::unit_box {array row column} {
    dict with array {
        set left [expr {$x0 + $column * $pitch_x}]
        set bottom [expr {$y0 + $row * $pitch_y}]
        return [list $left $bottom [expr {$left + $l}] [expr {$bottom + $w}]]
    }
}

# Magic writes the time of writing as the modification date of the library
# and of every structure, whatever `gds datestamp` says. Copy the fixed
# creation date over it so that the same layout gives the same file.
proc layout::freeze_gds_dates {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]
    set offset 0
    set patches {}
    while {$offset + 4 <= $size} {
        binary scan $data @${offset}Sucu length type
        if {$length < 4} {
            error "$path: broken GDS record at byte $offset"
        }
        # BGNLIB and BGNSTR hold two dates of six 16-bit words each
        if {($type == 0x01 || $type == 0x05) && $length == 28} {
            lappend patches [expr {$offset + 16}] [string range $data [expr {$offset + 4}] [expr {$offset + 15}]]
        }
        incr offset $length
    }
    set channel [open $path r+b]
    foreach {position stamp} $patches {
        seek $channel $position
        puts -nonewline $channel $stamp
    }
    close $channel
}

# Cuts of each kind in each structure of a GDS file, keyed by
# "structure kind". Records read: STRNAME 6, BOUNDARY 8, LAYER 13,
# DATATYPE 14, ENDEL 17.
proc layout::gds_cuts {path} {
    set layers {66 licon 67 mcon 68 via1 69 via2 70 via3 71 via4}
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]
    set counts [dict create]
    set structure ""
    set boundary 0
    set layer -1
    set offset 0
    while {$offset + 4 <= $size} {
        binary scan $data @${offset}Sucu length type
        if {$length < 4} {
            fail "$path: broken GDS record at byte $offset"
        }
        set body [expr {$offset + 4}]
        switch -- $type {
            6 {
                set structure [string trimright [string range $data $body [expr {$offset + $length - 1}]] "\0"]
            }
            8 {
                set boundary 1
            }
            13 {
                binary scan $data @${body}S layer
            }
            14 {
                binary scan $data @${body}S datatype
                if {$boundary && $datatype == 44 && [dict exists $layers $layer]} {
                    dict incr counts "$structure [dict get $layers $layer]"
                }
            }
            17 {
                set boundary 0
            }
        }
        incr offset $length
    }
    return $counts
}

# Magic stamps each .mag and each use of a cell with the time of writing.
# One fixed stamp keeps two runs byte-identical and the uses consistent.
proc layout::freeze_mag_stamps {folder} {
    foreach path [glob -nocomplain -directory $folder *.mag] {
        set channel [open $path rb]
        set text [read $channel]
        close $channel
        regsub -all -line {^timestamp [0-9]+$} $text {timestamp 946684800} text
        set channel [open $path wb]
        puts -nonewline $channel $text
        close $channel
    }
}

# Build folders of a block layout script and the sized devices of one cell,
# keyed by device name. Sets build, views, sizes and out_dir in the caller.
proc layout::cell_setup {root cell} {
    upvar 1 build build views views sizes sizes out_dir out_dir
    source [file join $root ladis sizes.tcl]
    set build [file join $root [expr {[info exists ::env(LADIS_BUILD)] ? $::env(LADIS_BUILD) : "build"}]]
    set views [file join $build views]
    set sizes [::ladis::sizes::read [file join $views blocks guarded_input sizes.tcl]]
    set out_dir [file join $build guarded_input]
    file mkdir $out_dir [file join $views lef]
    set entries [dict create]
    dict for {key entry} $sizes {
        if {[string match $cell/* $key]} {
            dict set entries [string range $key [string length $cell/] end] $entry
        }
    }
    return $entries
}

# GDS, .mag and LEF of the top cell, whose FIXED_BBOX is set, with fixed
# stamps and the LEF's generator line
proc layout::write_views {cell out_dir lef_dir} {
    set root [pwd]
    cd $out_dir
    catch {cellname delete (UNNAMED)}
    writeall force
    freeze_mag_stamps $out_dir
    gds datestamp 946684800
    gds write $cell.gds
    freeze_gds_dates $cell.gds
    cd $root
    set lef_path [file join $lef_dir $cell.lef]
    lef write $lef_path
    set channel [open $lef_path]
    set lef_text [read $channel]
    close $channel
    set channel [open $lef_path w]
    puts -nonewline $channel "# generated by layout/$cell.tcl from blocks/guarded_input/sizes.tcl; do not edit\n$lef_text"
    close $channel
}
