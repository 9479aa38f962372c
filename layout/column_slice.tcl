# Walspar column slice

# Device sizes (um)
set access_w 0.6
set access_l 0.9
set pulldown_w 0.9
set pulldown_l 0.55
set pullup_w 0.3
set pullup_l 0.8

# Contact rules that set the bitcell
set cut 0.16
set cut_gate 0.11

# Run from the project's root
set out_dir build/layout
drc off
snap internal
cellname rename (UNNAMED) column_slice

# Placement: X = ox + sx*x, Y = oy + sy*y, snapped to the 5 nm grid
set ox 0; set oy 0; set sx 1; set sy 1
proc place {x y fx fy} { global ox oy sx sy; set ox $x; set oy $y; set sx $fx; set sy $fy }
proc grid {v} { return [format %.3f [expr {round($v*200)/200.0}]] }
proc r {layer x0 y0 x1 y1} {
    global ox oy sx sy
    set a [grid [expr {$ox + $sx*$x0}]]; set b [grid [expr {$ox + $sx*$x1}]]
    set c [grid [expr {$oy + $sy*$y0}]]; set d [grid [expr {$oy + $sy*$y1}]]
    box values [expr {min($a,$b)}]um [expr {min($c,$d)}]um [expr {max($a,$b)}]um [expr {max($c,$d)}]um
    paint $layer
}

# Cuts, vias and pads
proc cut {type x y} { r $type [expr {$x-0.08}] [expr {$y-0.08}] [expr {$x+0.08}] [expr {$y+0.08}] }
proc v1 {x y} {
    via via1 $x $y
    r m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    r m2 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
}
proc v2 {x y} {
    via via2 $x $y
    r m2 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    r m3 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
}
proc via {type x y} { r $type [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}] }

# Horizontal and vertical wires
proc hw {layer y x0 x1 {w 0.2}} { r $layer [expr {min($x0,$x1)}] [expr {$y-$w/2.0}] [expr {max($x0,$x1)}] [expr {$y+$w/2.0}] }
proc vw {layer x y0 y1 {w 0.2}} { r $layer [expr {$x-$w/2.0}] [expr {min($y0,$y1)}] [expr {$x+$w/2.0}] [expr {max($y0,$y1)}] }

# Poly contact with its pads
proc pcon {x y} {
    r poly [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    cut pc $x $y
    r m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
}

# Via stacks from metal1 up to the named metal, pads along y or along x
proc stack {x y top} {
    set layers {m1 m2 m3 m4 m5}
    set vias {via1 via2 via3 via4}
    for {set i 0} {[lindex $layers $i] ne $top} {incr i} {
        via [lindex $vias $i] $x $y
        r [lindex $layers $i] [expr {$x-0.13}] [expr {$y-0.28}] [expr {$x+0.13}] [expr {$y+0.28}]
        r [lindex $layers [expr {$i+1}]] [expr {$x-0.13}] [expr {$y-0.28}] [expr {$x+0.13}] [expr {$y+0.28}]
    }
}
proc stackh {x y top} {
    set layers {m1 m2 m3 m4 m5}
    set vias {via1 via2 via3 via4}
    for {set i 0} {[lindex $layers $i] ne $top} {incr i} {
        via [lindex $vias $i] $x $y
        r [lindex $layers $i] [expr {$x-0.28}] [expr {$y-0.13}] [expr {$x+0.28}] [expr {$y+0.13}]
        r [lindex $layers [expr {$i+1}]] [expr {$x-0.28}] [expr {$y-0.13}] [expr {$x+0.28}] [expr {$y+0.13}]
    }
}

proc label_at {name layer x y} {
    global ox oy sx sy
    set X [grid [expr {$ox + $sx*$x}]]; set Y [grid [expr {$oy + $sy*$y}]]
    box values ${X}um ${Y}um ${X}um ${Y}um
    label $name FreeSans 0.2um 0 0 0 c $layer
}

# Horizontal transistor strip centred on yc, starting at x0
# The spec alternates region nodes and gates {w l}, and a node "-" has no
# contact. The result gives region centres (r0 ...) and gate spans (g0 ...).
proc strip {diff cont x0 yc spec {ext 0.18} {lens {}}} {
    set n [llength $spec]
    set result [dict create]
    set x $x0
    for {set i 0} {$i < $n} {incr i 2} {
        set node [lindex $spec $i]
        set left [expr {$i > 0 ? [lindex $spec [expr {$i-1}] 0] : 0}]
        set right [expr {$i < $n-1 ? [lindex $spec [expr {$i+1}] 0] : 0}]
        set wr [expr {max($left, $right, $node eq "-" ? 0 : 0.30)}]
        # Give a region 0.03 more where it is wider than its gate, so that the cut keeps its enclosure.
        set before [expr {$i > 0 ? ($left < $wr ? 0.14 : 0.11) : 0.07}]
        set after [expr {$i < $n-1 ? ($right < $wr ? 0.14 : 0.11) : 0.07}]
        if {$node eq "-"} { set len 0.28; set before 0.14; set after 0.14 } else { set len [expr {$before + 0.16 + $after}] }
        if {$lens ne {}} { set len [lindex $lens [expr {$i/2}]] }
        set xa $x; set xb [expr {$x + $len}]
        # Inset the wide part 0.07 from a narrower gate, the poly-to-diffusion space.
        set wn [expr {min($left > 0 ? $left : $wr, $right > 0 ? $right : $wr)}]
        r $diff $xa [expr {$yc - $wn/2.0}] $xb [expr {$yc + $wn/2.0}]
        set ia [expr {$i > 0 && $left < $wr ? $xa + 0.07 : $xa}]
        set ib [expr {$i < $n-1 && $right < $wr ? $xb - 0.07 : $xb}]
        r $diff $ia [expr {$yc - $wr/2.0}] $ib [expr {$yc + $wr/2.0}]
        if {$node ne "-"} {
            set cx [expr {$xa + $before + 0.08}]
            if {$lens ne {}} {
                if {$i == 0} { set cx [expr {$xa + 0.15}] } elseif {$i == $n-1} { set cx [expr {$xb - 0.15}] } else { set cx [expr {($xa+$xb)/2.0}] }
            }
            r $cont [expr {$cx-0.08}] [expr {$yc - $wr/2.0 + 0.07}] [expr {$cx+0.08}] [expr {$yc + $wr/2.0 - 0.07}]
            r m1 [expr {$cx-0.08}] [expr {$yc - $wr/2.0 + 0.02}] [expr {$cx+0.08}] [expr {$yc + $wr/2.0 - 0.02}]
        } else { set cx [expr {($xa+$xb)/2}] }
        dict set result r[expr {$i/2}] $cx
        dict set result h[expr {$i/2}] [expr {$wr/2.0}]
        set x $xb
        if {$i < $n-1} {
            lassign [lindex $spec [expr {$i+1}]] w l
            r $diff $x [expr {$yc - $w/2.0}] [expr {$x + $l}] [expr {$yc + $w/2.0}]
            r poly $x [expr {$yc - $w/2.0 - $ext}] [expr {$x + $l}] [expr {$yc + $w/2.0 + $ext}]
            dict set result g[expr {$i/2}] [list $x [expr {$x + $l}] [expr {$w/2.0}]]
            set x [expr {$x + $l}]
        }
    }
    dict set result end $x
    return $result
}
proc gx {s g} { lassign [dict get $s $g] a b; return [expr {($a+$b)/2}] }

# Row of CMOS gates at a common pitch, nmos strip on yn and pmos strip on yp
# Each column is {net pmos_w nmos_w}, with 0 for no device. The result gives
# gate centres (g0 ...) and region centres (pr0 ..., nr0 ...).
proc gate_row {x0 yn yp cols pnodes nnodes {l 0.13}} {
    set ncol [llength $cols]
    set result [dict create]
    set x $x0
    set xs {}
    for {set i 0} {$i <= $ncol} {incr i} {
        set len [expr {($i == 0 || $i == $ncol) ? 0.37 : 0.44}]
        lappend xs [list $x [expr {$x + $len}]]
        set x [expr {$x + $len}]
        if {$i < $ncol} { dict set result g$i [expr {$x + $l/2.0}]; set x [expr {$x + $l}] }
    }
    foreach {diff cont yc nodes k} [list pdiff pdc $yp $pnodes 1 ndiff ndc $yn $nnodes 2] {
        set i 0
        while {$i < $ncol} {
            if {[lindex $cols $i $k] == 0} { incr i; continue }
            set j $i
            while {$j < $ncol && [lindex $cols $j $k] > 0} { incr j }
            set spec {}; set lens {}
            for {set c $i} {$c < $j} {incr c} {
                lappend spec [lindex $nodes $c] [list [lindex $cols $c $k] $l]
                lappend lens [expr {[lindex $xs $c 1] - [lindex $xs $c 0]}]
            }
            lappend spec [lindex $nodes $j]
            lappend lens [expr {[lindex $xs $j 1] - [lindex $xs $j 0]}]
            # Pull the strip 0.07 back from a gate that it does not use, for the diffusion space.
            set start [lindex $xs $i 0]
            if {$i > 0} { lset lens 0 [expr {[lindex $lens 0] - 0.07}]; set start [expr {$start + 0.07}] }
            if {$j < $ncol} { lset lens end [expr {[lindex $lens end] - 0.07}] }
            set s [strip $diff $cont $start $yc $spec 0.18 $lens]
            for {set c $i} {$c <= $j} {incr c} { dict set result [string index $diff 0]r$c [dict get $s r[expr {$c-$i}]] }
            set i $j
        }
    }
    return $result
}

# Bitcell geometry along the bitline
set pd_y0 [expr {$cut/2 + $cut_gate}]
set pd_y1 [expr {$pd_y0 + $pulldown_l}]
set node_y [expr {$pd_y1 + $cut_gate + $cut/2}]
set ac_y0 [expr {$node_y + $cut/2 + $cut_gate}]
set ac_y1 [expr {$ac_y0 + $access_l}]
set cell_h [expr {$ac_y1 + $cut_gate + $cut/2}]
set jog_y [expr {$pd_y1 + 0.26}]
set pu_y1 [expr {$pd_y0 + $pullup_l}]
# Move the pull-up drain up in a taller cell, so that the two storage-node
# wires stay 0.18 apart where they overlap at the cell's centre.
set pu_node_y [expr {max($pu_y1 + $cut_gate + $cut/2, ($cell_h + 0.40)/2)}]
set pad_y [expr {max($pu_y1 + 0.35, $pu_node_y + 0.16)}]

# Bitcell geometry across the bitline
set strip_x0 0.30
set strip_x1 [expr {$strip_x0 + $pulldown_w}]
set access_x0 [expr {$strip_x1 - $access_w}]
set well_x0 [expr {$strip_x1 + 0.62}]
set pu_x0 [expr {$well_x0 + 0.62}]
set pu_x1 [expr {$pu_x0 + $pullup_w}]
set pad_x [expr {$pu_x1 + 0.28}]
set pitch [expr {2*$pad_x}]
set cell_bl_x [expr {($access_x0 + $strip_x1)/2}]

# Periphery columns
set mid [expr {$pitch/2}]
set bl_x 0.75
set blb_x [expr {$pitch - $bl_x}]
set sae_x 1.5
# The right-hand sense enable contacts and line sit 45 nm further out. BL's
# feed to the lower input row runs closer to the tail gate than BLB's, and the
# shift gives BLB the same coupling to SAE in the extracted slice.
set sae_trim 0.045
set wl_x [expr {$strip_x1 + 0.22}]

# Half of a bitcell: pull-down and access device, pull-up, and the gate of the other half
proc half_cell {} {
    global pd_y0 pd_y1 node_y ac_y0 ac_y1 cell_h jog_y pu_y1 pu_node_y pad_y
    global strip_x0 strip_x1 access_x0 well_x0 pu_x0 pu_x1 pad_x pitch cell_bl_x wl_x
    set e 0.15
    # diffusion: wide pull-down part, narrow access part
    r hvndiff $strip_x0 -$e $strip_x1 $jog_y
    r hvndiff $access_x0 -$e $strip_x1 [expr {$cell_h + $e}]
    r hvpdiff $pu_x0 -$e $pu_x1 [expr {$pu_node_y + $e}]
    # pull-down and pull-up gate, and its contact pad
    r poly [expr {$strip_x0 - 0.18}] $pd_y0 [expr {$pu_x0 - 0.18}] $pd_y1
    r poly [expr {$pu_x0 - 0.18}] $pd_y0 [expr {$pu_x1 + 0.18}] $pu_y1
    set qb_pad [expr {$cell_h - $pad_y}]
    r poly [expr {$pad_x - 0.15}] [expr {$qb_pad - 0.15}] [expr {$pad_x + 0.15}] [expr {$qb_pad + 0.15}]
    # access gate and wordline contact
    r poly [expr {$access_x0 - 0.18}] $ac_y0 [expr {$wl_x + 0.15}] $ac_y1
    set wl_y [expr {($ac_y0 + $ac_y1)/2}]
    cut pc $wl_x $wl_y
    r m1 [expr {$wl_x - 0.13}] [expr {$wl_y - 0.2}] [expr {$wl_x + 0.13}] [expr {$wl_y + 0.2}]
    via via1 $wl_x $wl_y
    set mid [expr {$cell_h/2}]
    r m2 [expr {$wl_x - 0.1}] [expr {min($mid,$wl_y) - 0.145}] [expr {$wl_x + 0.1}] [expr {max($mid,$wl_y) + 0.145}]
    via via2 $wl_x $mid
    # ground contact to the edge rail
    cut hvndc [expr {$strip_x0 + 0.15}] 0
    r m1 -0.15 -0.13 [expr {$strip_x0 + 0.28}] 0.13
    via via1 0 0
    # bitline contact
    cut hvndc $cell_bl_x $cell_h
    r m1 [expr {$cell_bl_x - 0.13}] [expr {$cell_h - 0.2}] [expr {$cell_bl_x + 0.13}] [expr {$cell_h + 0.2}]
    via via1 $cell_bl_x $cell_h
    # storage node: access/pull-down node, pull-up drain and the other half's gate
    cut hvndc $cell_bl_x $node_y
    cut hvpdc [expr {($pu_x0 + $pu_x1)/2}] $pu_node_y
    cut pc $pad_x $pad_y
    r m1 [expr {$cell_bl_x - 0.13}] [expr {$node_y - 0.08}] [expr {$pu_x0 + 0.18}] [expr {$node_y + 0.08}]
    r m1 $pu_x0 [expr {$node_y - 0.08}] [expr {$pu_x0 + 0.18}] [expr {$pad_y + 0.13}]
    r m1 [expr {$pu_x0 + 0.02}] [expr {$pu_node_y - 0.10}] [expr {$pad_x + 0.13}] [expr {$pad_y + 0.13}]
    # supply contact of the pull-up
    cut hvpdc [expr {($pu_x0 + $pu_x1)/2}] 0
    r m1 [expr {$pu_x0 + 0.02}] -0.13 [expr {$pitch/2 + 0.15}] 0.13
    via via1 [expr {$pitch/2}] 0
}

# Bitcell, its second half turned by 180 degrees; odd rows are mirrored
proc bitcell {x y flip} {
    global pitch cell_h
    if {$flip} { set y1 [expr {$y + $cell_h}]; set fy -1 } else { set y1 $y; set fy 1 }
    place $x $y1 1 $fy
    half_cell
    if {$flip} { place [expr {$x + $pitch}] $y -1 1 } else { place [expr {$x + $pitch}] [expr {$y + $cell_h}] -1 -1 }
    half_cell
    place 0 0 1 1
}

# StrongARM core: tail, two input rows in cross-quad, cross-coupled pair and its precharge
proc sense_core {} {
    global pitch mid sae_x sae_trim bl_x blb_x
    # ground rail with substrate ties
    r m1 -0.15 0 [expr {$pitch+0.15}] 0.36
    r psd 0.4 0.03 [expr {$pitch-0.4}] 0.33
    r psc 0.5 0.10 [expr {$pitch-0.5}] 0.26
    v1 0 0.18; v1 $pitch 0.18

    # tail device, two fingers, and its sense enable contacts
    set t [strip ndiff ndc [expr {$mid-1.03}] 2.10 {VSS {2 0.5} TAIL {2 0.5} VSS}]
    foreach g {g0 g1} { lassign [dict get $t $g] a b; r poly $a 0.7 $b 1.2 }
    r poly [expr {$sae_x-0.15}] 0.7 [expr {$pitch-$sae_x+$sae_trim+0.15}] 1.0
    foreach x [list $sae_x [expr {$pitch-$sae_x+$sae_trim}]] { pcon $x 0.85; stack $x 0.85 m3 }
    foreach rg {r0 r2} { vw m1 [dict get $t $rg] 0.2 2.0 0.16 }
    hw m3 0.85 0 $pitch 0.3

    # lower input row: B A between dummies, and the upper row mirrored
    set lower [strip ndiff ndc [expr {$mid-1.31}] 6.3 {XBLB {2 0.2} XBLB {2 0.2} TAIL {2 0.2} XBL {2 0.2} XBL}]
    set upper [strip ndiff ndc [expr {$mid-1.31}] 9.9 {XBL {2 0.2} XBL {2 0.2} TAIL {2 0.2} XBLB {2 0.2} XBLB}]

    # lower row gates: dummies tied to their drains, inputs below
    foreach {g rl rr} {g0 r0 r1 g3 r3 r4} {
        set x [gx $lower $g]
        lassign [dict get $lower $g] a b; r poly $a 4.85 $b 5.3
        pcon $x 5.0
        r m1 [expr {[dict get $lower $rl]-0.08}] 4.82 [expr {[dict get $lower $rr]+0.08}] 5.18
        foreach rg [list $rl $rr] { vw m1 [dict get $lower $rg] 4.8 5.9 0.16 }
    }
    lassign [dict get $lower g1] a b; r poly $a 4.3 $b 5.3
    pcon [gx $lower g1] 4.45
    lassign [dict get $lower g2] a b; r poly $a 3.7 $b 5.3
    pcon [gx $lower g2] 3.85
    v1 [gx $lower g2] 3.85
    hw m2 3.85 $bl_x [expr {[gx $lower g2]+0.15}] 0.26
    v1 [gx $lower g1] 4.45
    hw m2 4.45 [expr {[gx $lower g1]-0.15}] $blb_x 0.26

    # tail node: both rows and the tail device through metal3
    vw m1 $mid 6.7 9.5 0.16
    stack $mid 6.3 m3
    stack $mid 2.10 m3
    vw m3 $mid 2.10 6.3 0.3

    # cross-over of the internal nodes between the rows
    set lx0 [dict get $lower r0]; set lx4 [dict get $lower r4]
    set ux1 [dict get $upper r1]; set ux3 [dict get $upper r3]
    vw m1 $lx0 6.9 7.78 0.16; v1 $lx0 7.65
    vw m1 $ux3 7.52 9.4 0.16; v1 $ux3 7.65
    hw m2 7.65 [expr {$lx0-0.15}] [expr {$ux3+0.15}] 0.26
    vw m1 $lx4 6.9 8.38 0.16; v1 $lx4 8.25
    vw m1 $ux1 8.12 9.4 0.16; v1 $ux1 8.25
    hw m2 8.25 [expr {$ux1-0.15}] [expr {$lx4+0.15}] 0.26

    # dummies shorted across their gates
    foreach {ra rb} {r0 r1 r3 r4} {
        r m1 [expr {[dict get $upper $ra]-0.08}] 9.7 [expr {[dict get $upper $rb]+0.08}] 10.1
        r m1 [expr {[dict get $lower $ra]-0.08}] 6.1 [expr {[dict get $lower $rb]+0.08}] 6.5
    }

    # upper row gates: inputs and dummies above
    foreach g {g0 g1 g2 g3} {
        lassign [dict get $upper $g] a b; r poly $a 10.5 $b 11.4
        pcon [gx $upper $g] 11.25
    }
    r m1 [expr {[dict get $upper r0]-0.08}] 11.07 [expr {[gx $upper g0]+0.13}] 11.43
    r m1 [expr {[gx $upper g3]-0.13}] 11.07 [expr {[dict get $upper r4]+0.08}] 11.43
    v1 [gx $upper g1] 11.25
    hw m2 11.25 $bl_x [expr {[gx $upper g1]+0.15}] 0.26
    v1 [gx $upper g2] 11.25
    hw m2 11.25 [expr {[gx $upper g2]-0.15}] $blb_x 0.26

    # cross-coupled pair: nmos under the pmos, sharing the gate lines
    set pm [strip pdiff pdc [expr {$mid-1.81}] 17.35 {XBL {0.4 0.13} VDD {2 0.2} OUT_BL {0.4 0.13} VDD {0.4 0.13} OUT_BLB {2 0.2} VDD {0.4 0.13} XBLB}]
    lassign [dict get $pm g1] g1a g1b
    lassign [dict get $pm g4] g4a g4b
    set nl [strip ndiff ndc [expr {$g1a-0.34}] 13.35 {XBL {3 0.2} OUT_BL}]
    set nr [strip ndiff ndc [expr {$g4a-0.34}] 13.35 {OUT_BLB {3 0.2} XBLB}]
    r poly $g1a 14.8 $g1b 16.4
    r poly $g4a 14.8 $g4b 16.4
    global out_bl out_blb
    set out_bl [dict get $pm r2]
    set out_blb [dict get $pm r4]

    # internal nodes up to the cross-coupled pair and the pmos precharge
    set x0 [dict get $upper r0]; set x1 [dict get $nl r0]
    r m1 [expr {$x0-0.08}] 10.4 [expr {$x1+0.08}] 12.0
    set x0 [dict get $upper r4]; set x1 [dict get $nr r1]
    r m1 [expr {$x1-0.08}] 10.4 [expr {$x0+0.08}] 12.0
    foreach {p n} [list [dict get $pm r0] [dict get $nl r0] [dict get $pm r6] [dict get $nr r1]] {
        vw m1 $p 15.72 17.35 0.16
        hw m1 15.85 [expr {min($p,$n)-0.08}] [expr {max($p,$n)+0.08}] 0.26
        vw m1 $n 14.7 15.85 0.16
    }

    # outputs on metal2, crossed back to the opposite gates
    foreach {x n} [list $out_bl [dict get $nl r1] $out_blb [dict get $nr r0]] {
        v1 $n 14.2; v1 $x 17.9
        vw m2 $x 14.0 21.0
    }
    set pc5 [expr {$g1b + 0.01}]
    r poly $g1a 15.1 [expr {$pc5+0.15}] 15.4
    pcon $pc5 15.25
    hw m1 15.25 [expr {$pc5-0.13}] [expr {$out_blb+0.15}] 0.26
    v1 $out_blb 15.25
    set pc6 [expr {$g4a - 0.01}]
    r poly [expr {$pc6-0.15}] 15.7 $g4b 16.0
    pcon $pc6 15.85
    hw m1 15.85 [expr {$out_bl-0.15}] [expr {$pc6+0.13}] 0.26
    v1 $out_bl 15.85

    # sense enable gates of the pmos precharge devices
    # SAE is contacted and run on both sides, so that it couples to BL and BLB alike.
    foreach g {g0 g2 g3 g5} { lassign [dict get $pm $g] a b; r poly $a 17.4 $b 19.05 }
    r poly [expr {$sae_x-0.15}] 18.75 [expr {$pitch-$sae_x+$sae_trim+0.15}] 19.05
    foreach x [list $sae_x [expr {$pitch-$sae_x+$sae_trim}]] {
        pcon $x 18.9
        stack $x 18.9 m3
        vw m3 $x 0.85 18.9 0.3
    }

    # supply rail with well ties
    r m1 -0.15 19.5 [expr {$pitch+0.15}] 19.86
    r nsd 0.4 19.53 [expr {$pitch-0.4}] 19.83
    r nsc 0.5 19.6 [expr {$pitch-0.5}] 19.76
    foreach rg {r1 r3 r5} { vw m1 [dict get $pm $rg] 17.4 19.6 0.16 }
    r nwell -0.31 16.04 [expr {$pitch+0.31}] 22.0
}

# Supply rail over a row of well or substrate ties
proc rail {y net well} {
    global pitch
    r m1 -0.15 $y [expr {$pitch+0.15}] [expr {$y+0.36}]
    if {$well} {
        r nsd 0.4 [expr {$y+0.03}] [expr {$pitch-0.4}] [expr {$y+0.33}]
        r nsc 0.5 [expr {$y+0.10}] [expr {$pitch-0.5}] [expr {$y+0.26}]
    } else {
        r psd 0.4 [expr {$y+0.03}] [expr {$pitch-0.4}] [expr {$y+0.33}]
        r psc 0.5 [expr {$y+0.10}] [expr {$pitch-0.5}] [expr {$y+0.26}]
        v1 0 [expr {$y+0.18}]; v1 $pitch [expr {$y+0.18}]
    }
}
# Stubs, gate pins and channel tracks
proc stub {x y0 y1} { vw m1 $x $y0 $y1 0.16 }
proc gate_pin {x ya yb y} { r poly [expr {$x-0.065}] [expr {min($ya,$y)}] [expr {$x+0.065}] [expr {max($yb,$y)}]; pcon $x $y }
proc track {y x0 x1} { hw m1 $y [expr {min($x0,$x1)-0.13}] [expr {max($x0,$x1)+0.13}] 0.36 }

# Output latch above the core: set and reset inverters, then the latch, whose node is Q
proc sense_latch {} {
    global pitch out_bl out_blb q_x
    # set and reset inverters
    # The 1.4 PMOS strip is centred at 20.9, so that it keeps 0.33 from the
    # supply rail's well tap below; the core's well reaches 22.0 over it.
    set a [gate_row 1.76 23.05 20.9 {{OUT_BL 1.4 0.3} {OUT_BLB 1.4 0.3}} {SET VDD RESET} {SET VSS RESET}]
    set g0 [dict get $a g0]; set g1 [dict get $a g1]
    stub [dict get $a pr1] 19.7 20.9
    stub [dict get $a nr1] 23.05 23.7
    gate_pin $g0 20.9 23.05 21.95
    gate_pin $g1 20.9 23.05 22.5
    foreach c {0 2} {
        set x [dict get $a pr$c]
        v1 $x 20.9; v1 [dict get $a nr$c] 23.05
        vw m2 $x 20.7 25.9
    }
    # OUT_BL's Metal2 runs on past its via, so that both outputs carry the same wire.
    vw m2 $out_bl 21.0 22.75; v1 $out_bl 21.95; track 21.95 $out_bl $g0
    r m2 [expr {$out_blb-0.1}] 21.0 [expr {$out_blb+0.1}] 22.6; v1 $out_blb 22.5; track 22.5 $out_blb $g1
    rail 23.5 VSS 0

    # cross-coupled keepers, set and reset pull-downs with the pull-ups on the
    # other latch node above them. Columns 0 and 3 split their gate: SET and
    # RESET below, OUT_BLB and OUT_BL above. The last column stays empty, so
    # that Q's via stack sits where the output inverter had its drain.
    set up_w 1.4
    set b [gate_row 1.76 24.76 28.25 [list [list SET $up_w 1.2] {Q 0.15 0.15} {HOLD_N 0.15 0.15} [list RESET $up_w 1.2] {- 0 0}] {VDD HOLD_N VDD Q VDD -} {VSS HOLD_N VSS Q VSS -}]
    foreach c {0 2 4} { stub [dict get $b nr$c] 23.7 24.76; stub [dict get $b pr$c] 28.25 29.4 }
    foreach {c y top} {1 27.1 28.25 2 26.5 28.25} {
        gate_pin [dict get $b g$c] 24.76 $top $y
    }
    foreach c {0 3} {
        gate_pin [dict get $b g$c] 24.76 24.76 25.9
        gate_pin [dict get $b g$c] 28.25 28.25 27.1
    }
    set set_x [dict get $b nr0]; set reset_x [dict get $b nr2]
    v1 $set_x 25.9; track 25.9 $set_x [dict get $b g0]
    v1 $reset_x 25.9; track 25.9 $reset_x [dict get $b g3]
    foreach c {1 3} {
        set x [dict get $b pr$c]
        v1 $x 28.25; v1 [dict get $b nr$c] 24.76
        vw m2 $x 24.6 28.4
    }
    # HOLD_N to its keeper gate; Q jogs left on Metal2 to its keeper gate,
    # clear of the OUT_BL gate contact
    set x [dict get $b pr1]; v1 $x 26.5
    track 26.5 [dict get $b pr1] [dict get $b g2]
    set jog_x [expr {[dict get $b pr3] - 0.42}]
    hw m2 27.1 $jog_x [dict get $b pr3] 0.36
    v1 $jog_x 27.1; track 27.1 $jog_x [dict get $b g1]

    # OUT_BLB and OUT_BL to their pull-ups: each leaves its Metal2 above the
    # set and reset inverters on Metal3, crosses to the far side and drops at
    # x mirrored about the amplifier's centre, onto a VDD region column that is
    # free on Metal2, then reaches its gate on Metal1. The two routes are
    # nearly mirror images, so each output gains the same wire (5.06 and
    # 5.02 fF in all, extracted), which the offset rows need.
    foreach {out y x g} [list $out_blb 22.1 [dict get $b pr0] g0 $out_bl 22.6 [dict get $b pr4] g3] {
        via via2 $out $y
        r m2 [expr {$out-0.13}] [expr {$y-0.18}] [expr {$out+0.13}] [expr {max($y+0.18,22.68)}]
        hw m3 $y [expr {min($out,$x)-0.18}] [expr {max($out,$x)+0.18}] 0.26
        vw m3 $x $y 27.1 0.26
        v2 $x 27.1; v1 $x 27.1
        r m2 [expr {$x-0.13}] 26.82 [expr {$x+0.13}] 27.38
        set gx [dict get $b $g]
        hw m1 27.1 [expr {min($x,$gx)-0.13}] [expr {max($x,$gx)+0.13}] 0.36
    }

    # Q to its via stack on Metal3, above OUT_BL's drop. Q keeps the Metal2
    # strap of the output inverter that it replaced: BLB's Metal2 runs beside
    # it, and without it BLB carries 0.4 fF less wire than BL.
    set q_x [expr {[dict get $b g4] + 0.285}]
    v2 [dict get $b pr3] 28.1
    hw m3 28.1 [dict get $b pr3] $q_x 0.26
    vw m2 $q_x 24.6 28.4
    rail 29.25 VDD 1
    r nwell -0.31 27.24 [expr {$pitch+0.31}] 29.92

    # join the two sense supply rails on Metal4, left of OUT_BLB's Metal3; on
    # Metal3 it would cross OUT_BL's, and on Metal4 it loads BL little
    stack 1.45 19.68 m4; stack 1.45 29.43 m4
    vw m4 1.45 19.68 29.43 0.3
}

# Read or write multiplexer row, pmos at the bottom: one channel level for each net
proc mux_row {names w reach} {
    lassign $names s sn qo on nn d qn
    set m [gate_row 0.305 7.16 1.33 [list [list $sn 0.4 0.4] [list $qo 0.4 0.4] {x 0 0} [list $on $w $w] [list $nn $w $w] {x 0 0} [list $s 0.6 0.3] [list $s 0.4 0.4] [list $qn 0.4 0.4]] \
        [list VDD $on VDD VDD $d VDD $sn VDD $nn VDD] [list VSS - $on VSS - $d $sn VSS - $nn]]
    foreach c {0 2 3 5 7 9} { stub [dict get $m pr$c] 0.18 1.33 }
    foreach c {0 3 7} { stub [dict get $m nr$c] 7.16 8.28 }
    set level [dict create $s 2.48 $nn 3.08 $sn 3.68 $on 4.28 $d 4.88 $qo 5.48 $qn 6.08]
    foreach {g net} [list 0 $sn 1 $qo 3 $on 4 $nn 6 $s 7 $s 8 $qn] {
        gate_pin [dict get $m g$g] 1.33 7.16 [dict get $level $net]
    }
    # outputs: pmos and nmos drains to their level
    foreach {c side net} [list 1 p $on 2 n $on 4 p $d 5 n $d 8 p $nn 9 n $nn] {
        set x [dict get $m ${side}r$c]; set y [dict get $level $net]
        if {$side eq "p"} { v1 $x 1.33; vw m2 $x 1.33 $y } else { v1 $x 7.16; vw m2 $x $y 7.16 }
        v1 $x $y
    }
    set x [dict get $m pr6]; v1 $x 1.33; v1 [dict get $m nr6] 7.16; vw m2 $x 1.33 7.16; v1 $x [dict get $level $sn]
    # tracks
    track [dict get $level $s] [dict get $m g6] [dict get $m g7]
    track [dict get $level $nn] [dict get $m g4] [dict get $m nr9]
    track [dict get $level $sn] [dict get $m g0] [dict get $m pr6]
    track [dict get $level $on] [dict get $m pr1] [dict get $m g3]
    track [dict get $level $d] [dict get $m pr4] [dict get $m nr5]
    track [dict get $level $qo] [dict get $m pr0] [dict get $m g1]
    track [dict get $level $qn] [dict get $m pr8] [dict get $m g8]
    # inputs from outside land on free columns
    set x [dict get $m pr7]; v1 $x [dict get $level $s]
    set x [dict get $m pr0]; v1 $x [dict get $level $qo]; vw m2 $x [dict get $level $qo] $reach
    set x [dict get $m pr8]; v1 $x [dict get $level $qn]; vw m2 $x [dict get $level $qn] $reach
    return $m
}

# Write driver with its two input inverters, pmos at the bottom
proc write_driver {} {
    global pitch bl_x blb_x
    set d [gate_row 0.59 7.56 1.03 {{WDE 0.6 0.3} {x 0 0} {P 0.5 2} {P 0.5 1.5} {P 0.5 1.5} {P 0.5 2} {x 0 0} {D 0.6 0.3}} \
        {WDE_N VDD BL HEAD VDD HEAD BLB VDD D_N} {WDE_N VSS BL FOOT VSS FOOT BLB VSS D_N}]
    foreach c {1 4 7} { stub [dict get $d pr$c] 0.18 1.03; stub [dict get $d nr$c] 7.56 9.08 }
    set L [dict create BLB 1.88 BL 2.48 WDE_N 3.08 HEAD 3.68 WDE 4.28 D 4.88 D_N 5.48 FOOT 6.08]
    # gates: shared inverters, split driver columns
    gate_pin [dict get $d g0] 1.03 7.56 [dict get $L WDE]
    gate_pin [dict get $d g7] 1.03 7.56 [dict get $L D]
    foreach {g pnet nnet} {2 BLB D_N 3 WDE_N WDE 4 WDE_N WDE 5 BL D} {
        set x [dict get $d g$g]
        gate_pin $x 1.03 1.03 [dict get $L $pnet]
        gate_pin $x 7.56 7.56 [dict get $L $nnet]
    }
    # drains through the channel
    foreach {c net} {0 WDE_N 2 BL 6 BLB 8 D_N} {
        set x [dict get $d pr$c]
        v1 $x 1.03; v1 [dict get $d nr$c] 7.56; vw m2 $x 1.03 7.56; v1 $x [dict get $L $net]
    }
    foreach c {3 5} {
        set x [dict get $d pr$c]
        v1 $x 1.03; vw m2 $x 1.03 [dict get $L HEAD]; v1 $x [dict get $L HEAD]
        v1 $x 7.56; vw m2 $x [dict get $L FOOT] 7.56; v1 $x [dict get $L FOOT]
    }
    track [dict get $L BLB] [dict get $d g2] [dict get $d pr6]
    track [dict get $L BL] [dict get $d pr2] [dict get $d g5]
    track [dict get $L WDE_N] [dict get $d pr0] [dict get $d g4]
    track [dict get $L HEAD] [dict get $d pr3] [dict get $d pr5]
    track [dict get $L WDE] [dict get $d g0] [dict get $d g4]
    track [dict get $L D] [dict get $d pr4] [dict get $d g7]
    track [dict get $L D_N] [dict get $d g2] [dict get $d pr8]
    track [dict get $L FOOT] [dict get $d pr3] [dict get $d pr5]
    # write data arrives on the free middle column
    set x [dict get $d pr4]; v1 $x [dict get $L D]; vw m2 $x -0.5 [dict get $L D]
    # bitlines over to the array's columns
    foreach {c x} [list 2 $bl_x 6 $blb_x] {
        set xc [dict get $d pr$c]
        vw m2 $xc 7.56 9.08
        hw m2 9.08 [expr {min($xc,$x)-0.1}] [expr {max($xc,$x)+0.1}]
    }
    return $d
}

# Precharge and equaliser, sense-amplifier coordinates
proc precharge {} {
    global pitch mid bl_x blb_x
    set p [strip pdiff pdc [expr {$mid-0.945}] 31.7 {VDD {1 0.13} BL {0.5 0.13} BLB {1 0.13} VDD}]
    foreach g {g0 g1 g2} { lassign [dict get $p $g] a b; r poly $a 30.7 $b 31.7 }
    # PRE_N is contacted on both sides, so that it couples to BL and BLB alike.
    r poly 1.45 30.7 [expr {$pitch-1.45}] 31.0
    foreach x [list 1.6 [expr {$pitch-1.6}]] { pcon $x 30.85; stack $x 30.85 m3 }
    hw m3 30.85 0 $pitch 0.3
    foreach {rg x} [list r1 $bl_x r2 $blb_x] {
        set xc [dict get $p $rg]
        stub $xc 30.05 31.7
        hw m1 30.15 [expr {min($xc,$x)-0.13}] [expr {max($xc,$x)+0.13}] 0.26
        v1 $x 30.15
    }
    rail 32.5 VDD_ARRAY 1
    foreach rg {r0 r3} { stub [dict get $p $rg] 31.7 32.6 }
    r nwell -0.31 30.89 [expr {$pitch+0.31}] 33.1
    v1 $mid 32.68
}

# Stack slices: multiplexer rows, write driver, sense amplifier, precharge, array
set read_y 0.3
set write_y 18.86
set driver_y 18.5
set sense_y 27.4
set array_y [expr {$sense_y + 34.6}]
set q_y 9.1
set shift_y 9.8
set data_y 10.5
# Q rises in the middle, clear of both sense enable lines
set q_line_x $mid

# read multiplexer
place 0 $read_y 1 1
rail 0 VDD_WRITE 1
set read [mux_row {SHIFT SHIFT_N Q_OWN OWN_N NEXT_N DOUT Q_NEXT} 1.2 9.0]
rail 8.1 VSS 0
r nwell -0.31 -0.25 [expr {$pitch+0.31}] 2.3
set dout_x [dict get $read pr4]
set shift_x [dict get $read pr7]
set qown_x [dict get $read pr0]
set qnext_x [dict get $read pr8]
vw m2 $dout_x [expr {-$read_y}] 1.33
vw m2 $shift_x [expr {-$read_y}] [expr {$shift_y - $read_y}]

# write multiplexer, mirrored and flipped under the driver
place $pitch $write_y -1 -1
set write [mux_row {SHIFT_PREVIOUS SHIFT_PREVIOUS_N D_OWN DATA_N PREVIOUS_N WD D_PREVIOUS} 0.6 8.2]
rail 8.1 VSS 0
set wd_x [expr {$pitch - [dict get $write pr4]}]
set sp_x [expr {$pitch - [dict get $write pr7]}]
set down_x [expr {$pitch - [dict get $write pr0]}]
set dprev_x [expr {$pitch - [dict get $write pr8]}]
vw m2 [dict get $write pr7] [expr {$write_y - $shift_y}] 2.48
place 0 0 1 1

# write driver on the shared supply rail
place 0 $driver_y 1 1
rail 0 VDD_WRITE 1
set drv [write_driver]
place 0 0 1 1
r nwell -0.31 16.92 [expr {$pitch+0.31}] 20.14
set drv_data_x [expr {[dict get $drv pr4]}]
set wde_x [dict get $drv pr1]

# write data jogs from the multiplexer to the driver
vw m2 $wd_x 17.53 18.05
hw m2 18.05 [expr {$drv_data_x-0.1}] [expr {$wd_x+0.1}]

# sense amplifier and precharge
place 0 $sense_y 1 1
sense_core
sense_latch
precharge
stack $q_x 28.25 m4
hw m4 28.25 $q_line_x $q_x 0.3
place 0 0 1 1
set q_top [expr {$sense_y + 28.4}]

# neighbour links on metal3, one net from each edge
proc edge_pair {y left_x right_x} {
    global pitch
    hw m3 $y 0 [expr {$left_x + 0.28}] 0.3
    hw m3 $y [expr {$right_x - 0.28}] $pitch 0.3
}
edge_pair $q_y $q_line_x $qnext_x
edge_pair $shift_y $sp_x $shift_x
edge_pair $data_y $dprev_x $down_x
vw m4 $q_line_x [expr {$q_y - 0.15}] $q_top 0.3
via via3 $q_line_x $q_y
r m3 [expr {$q_line_x-0.13}] [expr {$q_y-0.15}] [expr {$q_line_x+0.13}] [expr {$q_y+0.15}]
foreach {x y} [list $qown_x $q_y $qnext_x $q_y $shift_x $shift_y $sp_x $shift_y $dprev_x $data_y $down_x $data_y] {
    via via2 $x $y
    r m2 [expr {$x-0.1}] [expr {$y-0.25}] [expr {$x+0.1}] [expr {$y+0.25}]
}
vw m2 $sp_x $shift_y [expr {$write_y - 2.48}]
vw m4 $down_x 0 [expr {$data_y + 0.15}] 0.3
via via3 $down_x $data_y
r m3 [expr {$down_x-0.15}] [expr {$data_y-0.15}] [expr {$down_x+0.15}] [expr {$data_y+0.15}]

# write enable from the bottom edge to the driver
vw m4 $wde_x 0 [expr {$driver_y + 4.28}] 0.3
stack $wde_x [expr {$driver_y + 4.28}] m4

# join the two write supply rails
stackh 2.0 [expr {$read_y + 0.18}] m4
stackh 2.0 [expr {$driver_y + 0.18}] m4
vw m4 2.0 [expr {$read_y + 0.18}] [expr {$driver_y + 0.18}] 0.3

# bitcells, row 0 nearest the periphery
for {set row 0} {$row < 8} {incr row} {
    bitcell 0 [expr {$array_y + $row*$cell_h}] [expr {$row % 2}]
}
set top [expr {$array_y + 8*$cell_h}]

# wordlines
for {set row 0} {$row < 8} {incr row} {
    set y [expr {$array_y + ($row + 0.5)*$cell_h}]
    hw m3 $y 0 $pitch 0.25
    label_at WL$row m3 [expr {$pitch/2}] $y
}

# array ties
set tap_y [expr {$top + 0.85}]
foreach {x0 x1 vx} [list $strip_x0 $strip_x1 0 [expr {$pitch - $strip_x1}] [expr {$pitch - $strip_x0}] $pitch] {
    r hvpsd $x0 [expr {$tap_y - 0.15}] $x1 [expr {$tap_y + 0.15}]
    cut hvpsc [expr {($x0 + $x1)/2}] $tap_y
    r m1 [expr {min($x0,$vx) - 0.15}] [expr {$tap_y - 0.13}] [expr {max($x1,$vx) + 0.15}] [expr {$tap_y + 0.13}]
    via via1 $vx $tap_y
}
r hvnsd $pu_x0 [expr {$tap_y - 0.15}] [expr {$pitch - $pu_x0}] [expr {$tap_y + 0.15}]
cut hvnsc $mid $tap_y
r m1 [expr {$mid - 0.4}] [expr {$tap_y - 0.13}] [expr {$mid + 0.4}] [expr {$tap_y + 0.13}]
via via1 $mid $tap_y
r nwell $well_x0 [expr {$array_y - 0.8}] [expr {$pitch - $well_x0}] [expr {$top + 1.8}]

# bitlines: array columns, jogged to the periphery columns below the array
set jog_y [expr {$array_y - 1.0}]
foreach {xa xp} [list $cell_bl_x $bl_x [expr {$pitch - $cell_bl_x}] $blb_x] {
    vw m2 $xa $jog_y [expr {$top + 0.2}]
    hw m2 $jog_y [expr {min($xa,$xp)-0.1}] [expr {max($xa,$xp)+0.1}]
    vw m2 $xp [expr {$driver_y + 9.08}] $jog_y
}

# supplies along the slice
vw m2 0 $read_y [expr {$top + 1.3}]
vw m2 $pitch $read_y [expr {$top + 1.3}]
vw m2 $mid [expr {$sense_y + 32.5}] [expr {$top + 1.3}]
hw m3 $tap_y -0.15 [expr {$pitch + 0.15}] 0.3
via via2 0 $tap_y
via via2 $pitch $tap_y

# port labels
label_at BL m2 $cell_bl_x [expr {$top + 0.1}]
label_at BLB m2 [expr {$pitch - $cell_bl_x}] [expr {$top + 0.1}]
label_at VSS m2 0 [expr {$top + 1.2}]
label_at VDD_ARRAY m2 $mid [expr {$top + 1.2}]
label_at VDD_SENSE m1 0.2 [expr {$sense_y + 19.68}]
label_at VDD_WRITE m1 0.2 [expr {$read_y + 0.18}]
label_at PRE_N m3 [expr {$pitch - 0.3}] [expr {$sense_y + 30.85}]
label_at SAE m3 [expr {$pitch - 0.3}] [expr {$sense_y + 0.85}]
label_at WDE m4 $wde_x 0.1
label_at DOUT m2 $dout_x 0.1
label_at SHIFT m2 $shift_x 0.1
label_at D_OWN m4 $down_x 0.1
label_at Q m3 0.15 $q_y
label_at Q_NEXT m3 [expr {$pitch - 0.15}] $q_y
label_at SHIFT_PREVIOUS m3 0.15 $shift_y
label_at D_PREVIOUS m3 0.15 $data_y

# Check and write
select top cell
drc style drc(full)
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    puts "magic drc: $why at $boxes"
    incr errors [llength $boxes]
}
puts "slice [format %.2f $pitch] um wide, magic drc errors: $errors"
file mkdir $out_dir
gds write $out_dir/column_slice.gds
quit -noprompt
