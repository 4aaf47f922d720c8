# Scratch trees for the size step's tests

# copy of the tree parts that the size step reads and writes
proc scratch_tree {} {
    global root
    set folder [file join $root build tests size.[pid]]
    file delete -force $folder
    file mkdir $folder
    foreach part {ladis char specs} {
        file copy [file join $root $part] [file join $folder $part]
    }
    return $folder
}

proc tree_digest {folder} {
    set text ""
    foreach file [lsort [glob -nocomplain -directory $folder -types f *]] {
        set channel [open $file rb]
        append text [file tail $file] " " [string length [read $channel]] \n
        close $channel
        set channel [open $file rb]
        append text [read $channel] \n
        close $channel
    }
    foreach dir [lsort [glob -nocomplain -directory $folder -types d *]] {
        append text [file tail $dir] / \n [tree_digest $dir]
    }
    return $text
}

# the size step of ladis.tcl in a scratch tree, on its committed tables
proc size_in {folder spec} {
    exec tclsh [file join $folder ladis ladis.tcl] -build [file join $folder build] \
        -tables [file join $folder char] size $spec guarded_input 2>@1
}

proc write_spec {path spec} {
    set channel [open $path w]
    puts $channel "# test spec"
    dict for {key value} $spec {puts $channel [list $key $value]}
    close $channel
}
