# one 1 by 40 um unit of each clamp diode, as layout/input_clamp.tcl draws them
foreach {cell device extra} {
    pd2nw sky130_fd_pr__diode_pd2nw_05v5 {guard 0}
    pw2nd sky130_fd_pr__diode_pw2nd_05v5 {}
} {
    cellname create $cell
    load $cell
    box values 0 0 0 0
    magic::gencell sky130::$device unit w 1 l 40 nx 1 ny 1 doverlap 1 {*}$extra
    select top cell
    gds write $cell.gds
}
quit -noprompt
