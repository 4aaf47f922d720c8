# Channel buffer sizing of the guarded input

namespace eval ::ladis::size_channel {
    variable nfet sky130_fd_pr__nfet_g5v0d10v5
    variable pfet sky130_fd_pr__pfet_g5v0d10v5
    variable mim sky130_fd_pr__cap_mim_m3_1
}

proc ::ladis::size_channel::device {model width length d g s b {fingers 1}} {
    return [dict create model $model w $width l $length nf $fingers d $d g $g s $s b $b]
}

proc ::ladis::size_channel::capacitor {width length c0 c1} {
    variable mim
    return [dict create model $mim w $width l $length c0 $c0 c1 $c1]
}

# devices of the cell from its sizes
proc ::ladis::size_channel::devices {design} {
    variable nfet
    variable pfet
    dict with design {}
    set cell [dict create \
        MPT [device $pfet $tail_w $mirror_l tp pb vdd vdd] \
        MPS [device $pfet 4 2 sw vref tp vdd] \
        MNS1 [device $nfet 4 $mirror_l sw sw vss vss] \
        MNS2 [device $nfet 4 $mirror_l tn sw vss vss] \
        MN1 [device $nfet $pair_w $pair_l tb inp tn vss $pair_nf] \
        MN2 [device $nfet $pair_w $pair_l ta fb tn vss $pair_nf] \
        MP1 [device $pfet $pair_w $pair_l bb inp tp vdd $pair_nf] \
        MP2 [device $pfet $pair_w $pair_l ba fb tp vdd $pair_nf] \
        MP3 [device $pfet $top_w $top_l ta pb vdd vdd] \
        MP4 [device $pfet $top_w $top_l tb pb vdd vdd] \
        MP5 [device $pfet 20 1 la vcp ta vdd] \
        MP6 [device $pfet 20 1 gp vcp tb vdd] \
        MN3 [device $nfet $mirror_w $mirror_l ba ma vss vss] \
        MN4 [device $nfet $mirror_w $mirror_l bb ma vss vss] \
        MN5 [device $nfet 10 1 ma vcn ba vss] \
        MN6 [device $nfet 10 1 gn vcn bb vss] \
        MPF [device $pfet 2 2 la vabp ma vdd] \
        MNF [device $nfet 1 2 ma vabn la vss] \
        MPA [device $pfet 2 2 gp vabp gn vdd] \
        MNA [device $nfet 1 2 gn vabn gp vss] \
        MPO [device $pfet $out_pw 1 out gp vdd vdd $out_pnf] \
        MNO [device $nfet $out_nw 1 out gn vss vss $out_nnf] \
        CCP [capacitor $cap_w $cap_w out tb] \
        CCN [capacitor $cap_w $cap_w out bb] \
        MRP1 [device $pfet $ref_pw 1 r1 r1 vdd vdd] \
        MRP2 [device $pfet 2 2 vabp vabp r1 vdd] \
        MRPS [device $nfet 0.5 $mirror_l vabp nb vss vss] \
        MRN1 [device $nfet $ref_nw 1 r2 r2 vss vss] \
        MRN2 [device $nfet 1 2 vabn vabn r2 vss] \
        MRNS [device $pfet 1 $mirror_l vabn pb vdd vdd] \
        MCP [device $pfet 0.5 20 vcp vcp vdd vdd] \
        MCPS [device $nfet 0.5 $mirror_l vcp nb vss vss] \
        MCN [device $nfet 0.5 20 vcn vcn vss vss] \
        MCNS [device $pfet 1 $mirror_l vcn pb vdd vdd] \
        MVR1 [device $nfet 4 2 r3 r3 vss vss] \
        MVR2 [device $nfet 4 2 vref vref r3 vss] \
        MVRS [device $pfet 1 $mirror_l vref pb vdd vdd] \
        MSP [device $pfet 1 0.5 gp en vdd vdd] \
        MSN [device $nfet 1 0.5 gn en_b vss vss]]
    return $cell
}

proc ::ladis::size_channel::size {spec buffer} {
    set design [dict create tail_w 16 mirror_l 10 pair_w 40 pair_l 10 pair_nf 4 top_w 16 top_l 10 \
        mirror_w 4 out_pw 40 out_pnf 2 out_nw 20 out_nnf 1 cap_w 18.7 ref_pw 2.5 ref_nw 1.25]
    set sizes {}
    dict for {name entry} [devices $design] {
        dict set sizes channel_buffer/$name $entry
    }
    return [dict create sizes $sizes report {} predicted {}]
}
