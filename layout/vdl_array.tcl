# vdl_array.tcl: the drawn vernier stage (vdl_stage) and the 42-stage array (vdl_array) of clivern.
# Run from build/layout: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
#   ../../layout/vdl_array.tcl   (writes vdl_stage.gds/.mag and vdl_array.gds/.mag in the current folder)
#
# Floorplan of one stage (x is the chain direction; the stage abuts its neighbours left and right):
#   vdda rail        ------------------------------------------------------------------ top
#   start vdl_cell   PMOS row (M1 M2 M6 M5) | gap: s chain wire (M2), vbp_s/vbn_s (M4) | NMOS row, cmim (M5/TM1)
#   vss rail
#   arbiter half A   NMOS (d side) | channel (M3 tracks) | PMOS        output stage on the left
#   vdda rail (axis) ...........................................................................
#   arbiter half B   the mirror image of half A (clk side)
#   vss rail
#   stop vdl_cell    the same cell as the start one, mirrored about the stage's horizontal axis
#   vdda rail        ------------------------------------------------------------------ bottom
# The start and stop sides are one drawing each (vdl_cell, arb_half) placed twice, the second mirrored,
# so every start node sees the mirror image of its stop twin's neighbours, taps included.
# Layers: M1 devices, gate links and rails; M2 the chain wire, taps, trunks and stubs; M3 buses, tracks
# and the vdda strap; M4 bias lines and the crossings between the arbiter halves; M5/TopMetal1 (m6) the
# cmim plates, and an M5 sheet (vss) over the arbiter joining the two cells' bottom plates.
# The array's ends hold the decoupling (see vdl_array below); the q outputs are labelled on their M3
# track inside each stage and are not yet brought out of the array.
drc off
snap internal

# ---------------------------------------------------------------------------------------------- helpers
proc s {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}
proc r {layer x1 y1 x2 y2} {
    box values [s $x1] [s $y1] [s $x2] [s $y2]
    paint $layer
}
# A via (Magic contact) centred on (x, y): 0.29 um square gives a 0.19 cut with 0.05 of metal around it
proc via {type x y {w 0.29} {h 0.29}} {
    r $type [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}
# Via stack from metal lo to metal hi at (x, y); middle metals get 0.4 um pads (area >= 0.144 um2)
proc stack {x y lo hi} {
    for {set m [expr {$lo + 1}]} {$m < $hi} {incr m} {
        r m$m [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set m $lo} {$m < $hi} {incr m} {via via$m $x $y}
}
# Vertical and horizontal wires by centre line and width
proc vw {layer x y1 y2 {w 0.2}} {r $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2}
proc hw {layer y x1 x2 {w 0.29}} {r $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]}
proc pin {name layer x y idx} {
    box values [s [expr {$x - 0.1}]] [s [expr {$y - 0.1}]] [s [expr {$x + 0.1}]] [s [expr {$y + 0.1}]]
    paint $layer
    label $name c $layer
    select area label
    port make $idx
    select clear
}

# dev INST TYPE X Y ORIENT PARAMS: the kit's generator draws the device in a cell of its own, placed with its
# channel centre on (X, Y); ORIENT 0 or h (mirrored left-right). Records in D(INST,...) the parent-frame
# x of each source/drain column (left to right as drawn), the channel's y range, the metal1 strip range
# of the columns, and the gate contact's y range.
proc dev {inst type x y orient params} {
    global D
    set p [dict merge {guard 0 viasrc 0 viadrn 0 viagate 0 doports 0 conn_gates 1} $params]
    set cell [magic::gencell_makecell sg13g2::$type {*}$p]
    set parent [cellname list self]
    load $cell
    box values -60 -60 60 60
    select area nfet,pfet;  set fet [select bbox]
    select area ndc,pdc;    set ct [select bbox]
    select area pc;         set pc [select bbox]
    select clear
    load $parent
    lassign $fet fx1 fy1 fx2 fy2
    set cx [expr {($fx1 + $fx2) / 2.0}]
    set cy [expr {($fy1 + $fy2) / 2.0}]
    box values 0 0 0 0
    if {$orient eq "0"} {set orient ""}
    getcell $cell {*}$orient child [s $cx] [s $cy] parent [s $x] [s $y]
    identify $inst
    set sx [expr {$orient eq "h" ? -1 : 1}]
    set nf [dict get $p nf]
    set c1 [expr {[lindex $ct 0] + 0.08}]
    set c2 [expr {[lindex $ct 2] - 0.08}]
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend cols [expr {$x + $sx * ($c1 + $i * ($c2 - $c1) / $nf - $cx)}]
    }
    if {$sx < 0} {set cols [lreverse $cols]}
    set D($inst,cols) $cols
    set D($inst,y1) [expr {$y + $fy1 - $cy}]
    set D($inst,y2) [expr {$y + $fy2 - $cy}]
    set D($inst,s1) [expr {$y + [lindex $ct 1] - $cy}]
    set D($inst,s2) [expr {$y + [lindex $ct 3] - $cy}]
    set D($inst,g1) [expr {$y + [lindex $pc 1] - $cy}]
    set D($inst,g2) [expr {$y + [lindex $pc 3] - $cy}]
    set D($inst,x) $x
}
proc col {inst i} {global D; return [lindex $D($inst,cols) $i]}

# ---------------------------------------------------------------------------------------------- vdl_cell
# One non-inverting delay cell (xschem/vdl_cell.sch): vss rail at y = 0, vdda rail at the top.
# Columns: A = M1 over M4 (starvers of inverter 1), B = M2 over M3 (inverter 1), C = M6 over M7
# (inverter 2), D = M5 over M8 (starvers of inverter 2); the chain wire in -> x -> out runs through the
# gap between the rows on M2, the bias lines run over the gap on M4.
set WC   16.8 ;# stage pitch: four device columns, the vdda strap channel (x < 1) and 0.75 um to the edge
set HC   16.3 ;# cell height: rail, 4 um NMOS row, gap, 8 um PMOS row, rail
set xA   3.8
set xB   7.63
set xC   9.75
set xD   13.58
set yNt  5.2  ;# top of the NMOS diffusions (gate contacts above)
set yPb  6.9  ;# bottom of the PMOS diffusions (gate contacts below)
set yW   6.05 ;# x chain wire (M2) in the gap, and the nwell's edge
set yC   0.4  ;# s_in and s_out (M2) over the vss rail, away from the starvers' gate bars
set xU   6.6  ;# where s_in climbs to the first inverter's gate, between column A and column B
set yVbn 5.485 ;# vbn line (M4) and its via stacks: 0.145 over the NMOS gate bars' bottom edge (5.34)
set yVbp 6.615 ;# vbp line (M4): 0.145 under the PMOS gate bars' top edge (6.76)
set yBn1 3.2  ;# NMOS-row buses (M3): nn1, nn2 (at yBn3), x and out (at yBn2)
set yBn3 3.6
set yBn2 4.4
set yBp1 10.9 ;# PMOS-row buses (M3): np1/np2 across the starvers' contacted middle, x/out lower down
set yBp2 8.0
set yCap 2.75 ;# cmim centres, over the NMOS row
set HA   9.2  ;# arbiter half height

load vdl_cell
# devices: starvers' drain (even) columns go to the rails, their source (odd) columns are the internal
# nodes np/nn. No via1/M2 strips along the fingers: each internal column gets one via stack where its
# bus crosses it, which keeps np/nn and x/out light (full M2 strips beside the vdda strips added ~6 fF).
# diffcov 50: contacts on the middle half of the starvers' fingers only, which halves the metal1 beside
# the rail strips on np/nn (their current is tens of uA; the silicided diffusion carries it along)
set pst {w 8 l 0.13 nf 8 topc 0 botc 1 diffcov 50}
set nst {w 4 l 0.2 nf 8 topc 1 botc 0 diffcov 50}
dev M1 sg13_lv_pmos $xA [expr {$yPb + 4.0}] 0 $pst
dev M5 sg13_lv_pmos $xD [expr {$yPb + 4.0}] 0 $pst
dev M4 sg13_lv_nmos $xA [expr {$yNt - 2.0}] 0 $nst
dev M8 sg13_lv_nmos $xD [expr {$yNt - 2.0}] 0 $nst
dev M2 sg13_lv_pmos $xB [expr {$yPb + 0.8}] 0 {w 1.6 l 0.13 nf 2 topc 0 botc 1}
dev M3 sg13_lv_nmos $xB [expr {$yNt - 2.0}] 0 {w 4 l 0.13 nf 2 topc 1 botc 0}
dev M6 sg13_lv_pmos $xC [expr {$yPb + 3.0}] 0 {w 6 l 0.13 nf 2 topc 0 botc 1}
dev M7 sg13_lv_nmos $xC [expr {$yNt - 1.1}] 0 {w 2.2 l 0.13 nf 2 topc 1 botc 0}

# rails: vss (ptap) at the bottom, vdda (ntap) at the top, nwell over the PMOS row
r m1 0 0 $WC 0.8
r psd 0.25 0.15 [expr {$WC - 0.25}] 0.65
r psc 0.3 0.3 [expr {$WC - 0.3}] 0.5
r m1 0 15.3 $WC 16.1
r nwell 0 $yW $WC $HC
r nsd 0.25 15.45 [expr {$WC - 0.25}] 15.95
r nsc 0.3 15.6 [expr {$WC - 0.3}] 15.8
# starver drains to the rails on metal1
foreach m {M1 M5} {foreach i {0 2 4 6 8} {vw m1 [col $m $i] $D($m,s2) 15.4 0.26}}
foreach m {M4 M8} {foreach i {0 2 4 6 8} {vw m1 [col $m $i] 0.7 $D($m,s1) 0.26}}

# Shields (M3) between the bias lines and the chain wires under them: vss under vbn (it also covers the
# chain wire), vdda under vbp, so that an edge's charge returns to a rail and not to a bias line (each line
# took ~1.3 fF from its chain per stage). Holes for the bias via stacks (drawn next); the vdda one joins the strap,
# the vss one reaches the cmim bottom plates (M5, vss) by a via3/via4 beside each cap.
set yShn1 4.79 ;# clear of the x/out buses at yBn2 (M3, 0.24 for a long run)
set yShn2 6.25
set yShp1 6.46
set yShp2 7.6  ;# clear of the x/out buses at yBp2 (M3)
r m3 0.96 $yShn1 $WC $yShn2
r m3 0.25 $yShp1 $WC $yShp2
foreach x [list $xA $xD] {
    box values [s [expr {$x - 0.36}]] 4.6 [s [expr {$x + 0.36}]] 5.84
    erase m3
    box values [s [expr {$x - 0.36}]] 6.26 [s [expr {$x + 0.36}]] 7.305
    erase m3
}
# vss over the NMOS starvers' gates (vbn): metal1 from the rail over the gates' lower ends, where the chain
# passes, and a metal2 sheet over the starvers (holes for the nn buses' and the bias line's vias), so that the
# wires above them (taps, buses, cap landings) see vss and not the gates
foreach {m x1 x2} [list M4 1.2 6.1 M8 10.8 16.1] {
    r m1 [expr {$x1 - 0.1}] 0.8 $x2 1.5
    r m2 $x1 1.5 $x2 5.6  ;# 0.45 and more from the chain wires: a sheet's edge beside them is their load
    foreach i {1 3 5 7} {
        box values [s [expr {[col $m $i] - 0.355}]] 2.73 [s [expr {[col $m $i] + 0.355}]] 4.07
        erase m2
    }
    box values [s [expr {$D($m,x) - 0.46}]] 4.795 [s [expr {$D($m,x) + 0.46}]] 5.6
    erase m2
}
foreach x [list [expr {$xA - 1.45}] [expr {$xD + 1.45}]] {
    r m3 [expr {$x - 0.2}] 4.1 [expr {$x + 0.2}] $yShn1
    r m4 [expr {$x - 0.2}] 4.1 [expr {$x + 0.2}] 4.5
    via via3 $x 4.3
    via via4 $x 4.3
}
# gate bars to the bias lines: the generator's bar (metal1) lengthened away from the gap into the row, where
# via1/via2 sit 0.6 from the chain wire (an M2 pad beside it took ~0.09 fF of edge), then M3 back to via3
proc biasvia {x ybar yv yline} {
    r m1 [expr {$x - 0.145}] [expr {min($ybar, $yv - 0.15)}] [expr {$x + 0.145}] [expr {max($ybar, $yv + 0.15)}]
    r m2 [expr {$x - 0.25}] [expr {$yv - 0.145}] [expr {$x + 0.25}] [expr {$yv + 0.145}]
    r m3 [expr {$x - 0.145}] [expr {min($yv, $yline) - 0.145}] [expr {$x + 0.145}] [expr {max($yv, $yline) + 0.145}]
    via via1 $x $yv
    via via2 $x $yv
    via via3 $x $yline
}
foreach m {M1 M5} {biasvia $D($m,x) $D($m,g1) 6.95 $yVbp}
foreach m {M4 M8} {biasvia $D($m,x) $D($m,g2) 5.15 $yVbn}
hw m4 $yVbn 0 $WC 0.4
hw m4 $yVbp 0 $WC 0.4

# inverter gates: one metal1 link from the NMOS bar to the PMOS bar, fed from the chain wire by a via1
foreach {n p} {M3 M2 M7 M6} {vw m1 $D($n,x) $D($n,g1) $D($p,g2) 0.3}
# chain wire on M2: in over the vss rail, up at xU to the B gates' link; B drains (x) through the gap to the
# C gates' link; C drains (out) down the tap strip and over the vss rail to the right edge. Only x runs in
# the gap: in and out beside the starvers' gate bars took ~0.1 fF each from every bias line.
hw m2 $yC 0 [expr {$xU + 0.1}] 0.2  ;# minimum width over the rail: less load on the chain
vw m2 $xU [expr {$yC - 0.1}] 5.745 0.2
hw m2 5.6 $xU [expr {$xB + 0.145}]
via via1 $xB 5.6
hw m2 $yW [expr {[col M2 2] - 0.1}] [expr {$xC + 0.145}]
via via1 $xC $yW
hw m2 $yC [expr {[col M6 2] - 0.1}] [expr {$WC - 0.6}] 0.2   ;# the stage bridges the last 0.6 um
# x and out trunks: the right drain strip of each inverter pair joined across the gap
foreach {n p} {M3 M2 M7 M6} {
    set x [col $p 2]
    vw m2 $x $yBn2 [expr {$D($p,s1) + 0.29}] 0.29
    via via1 $x [expr {$D($p,s1) + 0.145}]
}
# tap: out carries on down the same strip, through the NMOS row and the vss rail, to the arbiter's input
vw m2 [col M6 2] 0 $yBn2

# M3 buses, with a via2 on each strip they join
proc bus {y cols {x1 {}} {x2 {}}} {
    set xs [lsort -real $cols]
    if {$x1 eq ""} {set x1 [expr {[lindex $xs 0] - 0.145}]}
    if {$x2 eq ""} {set x2 [expr {[lindex $xs end] + 0.145}]}
    hw m3 $y $x1 $x2
    foreach x $cols {
        r m2 [expr {$x - 0.145}] [expr {$y - 0.26}] [expr {$x + 0.145}] [expr {$y + 0.26}]
        via via1 $x $y
        via via2 $x $y
    }
}
bus $yBp1 [list [col M1 1] [col M1 3] [col M1 5] [col M1 7]] {} [expr {[col M2 1] + 0.145}] ;# np1
# np1 reaches M2's source (its 1.6 um finger ends at 8.5) on M2, through the free space above M2
vw m2 [col M2 1] [expr {$D(M2,s1) + 0.1}] [expr {$yBp1 + 0.145}] 0.29
via via1 [col M2 1] [expr {$D(M2,s1) + 0.245}]
via via2 [col M2 1] $yBp1
bus $yBp1 [list [col M5 1] [col M5 3] [col M5 5] [col M5 7] [col M6 1]]          ;# np2
bus $yBp2 [list [col M2 0] [col M2 2]]                                           ;# x
bus $yBp2 [list [col M6 0] [col M6 2]]                                           ;# out
bus $yBn1 [list [col M4 1] [col M4 3] [col M4 5] [col M4 7] [col M3 1]]          ;# nn1
bus $yBn3 [list [col M8 1] [col M8 3] [col M8 5] [col M8 7] [col M7 1]]          ;# nn2
set xL1 [expr {$xA + 2.5}] ;# C1's and C2's landings, beside their bottom plates, off the starvers
set xL2 [expr {$xD - 2.68}]
bus $yBn2 [list [col M3 0] [col M3 2]]                                           ;# x
bus $yBn2 [list [col M7 0] [col M7 2]]                                           ;# out
set yL 2.4  ;# the landings' height: under nn1/nn2 (M3) and 2.9 um from the vbn line (M4)
bus $yL [list [col M3 0]] [expr {$xL1 - 0.2}]                                    ;# x to C1's landing
hw m3 $yL [expr {[col M6 2] - 0.145}] [expr {$xL2 + 0.2}]                         ;# out (the tap, M2) to C2's
via via2 [col M6 2] $yL

# cmim: C1 (x) over column A, C2 (out) over column D. Bottom plates (M5) reach down over the vss rail
# and are stacked to it; top plates (TopMetal1) reach sideways to a TopVia1 landing beside the bottom plate,
# on the x/out M3 bus of the NMOS row, and so stay off the gap and the bias lines.
set cap [magic::gencell_makecell sg13g2::cap_cmim w 2.3 l 2.3]
foreach {inst xc xl m} [list C1 $xA $xL1 M4 C2 $xD $xL2 M8] {
    box values 0 0 0 0
    getcell $cap child 0 0 parent $xc $yCap
    identify $inst
    r m5 [expr {$xc - 1.75}] 0 [expr {$xc + 1.75}] $yCap
    foreach i {2 6} {stack [col $m $i] 1.5 1 5}   ;# on two starver drain strips (vss): the rail carries the chain
    r m6 [expr {min($xc, $xl) - 0.82}] [expr {$yL - 1.01}] [expr {max($xc, $xl) + 0.82}] [expr {$yL + 0.63}]
    r m5 [expr {$xl - 0.31}] [expr {$yL - 0.31}] [expr {$xl + 0.31}] [expr {$yL + 0.31}]
    via via5 $xl $yL 0.62 0.62
    stack $xl $yL 3 5
}
# vdda strap (M3) in the left channel: joins the stage's three vdda rails
vw m3 0.5 0 $HC 0.5
stack 0.5 15.7 1 3

# ---------------------------------------------------------------------------------------------- arb_half
# One half of the arbiter (xschem/vdl_arb.sch), drawn once and placed mirrored for the clk side. In half
# A's names: T = MT1 (s, in, vss), N = MN1 (x, xo, s), In = MI2 (g, x, vss), K = MK1 (x, g, vdda),
# Rs = MR2 (x, in, m_own), Rt = MR3 (m_other, in, vdda), Ip = MI1 (g, x, vdda); in = d for half A.
# y = 0 is the axis (its vdda rail belongs to vdl_arb); the NMOS row meets the cell's vss rail at y = HA.
# Channel tracks (M3): g, x, m_own, m_other, xo. The tap from the cell comes down on M2 at T's gate.
set xT  [col M6 2]      ;# under the tap
set xN  [expr {$xT - 1.1}]
set xI  [expr {$xT - 2.4}]
set xR  [expr {$xT + 1.2}]
set yGp 1.9             ;# PMOS gate contacts (top of the PMOS row)
set yGn 5.0             ;# NMOS gate contacts (bottom of the NMOS row)
set tG  2.45           ;# tracks: 0.29 wide at 0.52 pitch (M3.b 0.21)
set tX  2.97
set tMo 3.49
set tMt 4.01
set tXo 4.53
set xc1 12.3 ;# crossings (M4, 0.3 wide at 0.6 pitch) between the halves, see vdl_arb
set xc2 12.9
set xc3 13.5
set xc4 14.1

load arb_half
# gdev: a one-finger device placed by its gate contact's centre (X, YGATE), gate contact on top (TOP 1)
# or at the bottom; the generator's cell is made once to measure the contact's offset, then placed
proc gdev {inst type w l x ygate top} {
    global D
    # conn_gates 0: with one finger the generator would otherwise widen the gate contact's metal1 over
    # the source and drain (M1.b against the contacts of ML2, 0.15u/0.3u)
    set par [list w $w l $l nf 1 topc [expr {$top ? 1 : 0}] botc [expr {$top ? 0 : 1}] conn_gates 0]
    set p [dict merge {guard 0 viasrc 0 viadrn 0 viagate 0 doports 0 conn_gates 1} $par]
    set cell [magic::gencell_makecell sg13g2::$type {*}$p]
    set parent [cellname list self]
    load $cell
    box values -60 -60 60 60
    select area nfet,pfet; set fet [select bbox]
    select area pc;        set pc [select bbox]
    select clear
    load $parent
    set off [expr {([lindex $pc 1] + [lindex $pc 3]) / 2.0 - ([lindex $fet 1] + [lindex $fet 3]) / 2.0}]
    dev $inst $type $x [expr {$ygate - $off}] 0 $par
    set D($inst,gtop) $top
}
gdev T  sg13_lv_nmos 3.5  0.13 $xT $yGn 0
gdev N  sg13_lv_nmos 2    0.13 $xN $yGn 0
gdev In sg13_lv_nmos 0.4  0.13 $xI $yGn 0
gdev K  sg13_lv_pmos 0.7  0.13 $xN $yGp 1
gdev Rs sg13_lv_pmos 0.15 0.13 $xT $yGp 1
gdev Rt sg13_lv_pmos 0.15 0.13 $xR $yGp 1
gdev Ip sg13_lv_pmos 0.6  0.13 $xI $yGp 1
r nwell 0 0 $WC 3.0
# rail pins: sources to vss (up to HA) and to vdda (down to the axis rail, which ends at 0.4)
foreach {m i} {T 1 In 1} {vw m1 [col $m $i] $D($m,s2) [expr {$HA + 0.1}] 0.26}
foreach {m i} {K 1 Rt 1 Ip 1} {vw m1 [col $m $i] 0.3 $D($m,s1) 0.26}
# s: T's drain to N's source on metal1
hw m1 [expr {$yGn + 1.0}] [expr {[col N 1] - 0.13}] [expr {[col T 0] + 0.13}] 0.3
# in: T's gate to Rs's gate (metal1 link), Rs's gate to Rt's gate; the tap lands on the link
vw m1 $xT $D(Rs,g1) $D(T,g2) 0.3
hw m1 $yGp $xT $xR 0.21
vw m2 $xT [expr {$yGn - 0.2}] [expr {$HA + 0.1}]
via via1 $xT [expr {$yGn - 0.2}]
# x: In/Ip gate link, jogged to its via stack on the x track
vw m1 $xI $D(Ip,g1) $D(In,g2) 0.3
hw m1 $tX $xI [expr {$xI + 0.445}] 0.29
# channel pins: stub X Y0 TRACK: M2 from a via1 at (X, Y0) to a via2 on the track
proc stub {x y0 yt} {
    vw m2 $x [expr {min($y0, $yt) - 0.145}] [expr {max($y0, $yt) + 0.145}] 0.29
    via via1 $x $y0
    via via2 $x $yt
}
# source/drain pin I of INST to a track: the strip is lengthened away from the gate to 0.4 um where the
# device is narrow (M1.d), and the via1 sits at that far end, clear of the gate contact (M1.b)
proc sdpin {inst i yt} {
    global D
    set x [col $inst $i]
    if {$D($inst,gtop)} {
        set y1 [expr {min($D($inst,s1), $D($inst,s2) - 0.4)}]
        r m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $D($inst,s2)
        stub $x [expr {$y1 + 0.145}] $yt
    } else {
        set y2 [expr {max($D($inst,s2), $D($inst,s1) + 0.4)}]
        r m1 [expr {$x - 0.13}] $D($inst,s1) [expr {$x + 0.13}] $y2
        stub $x [expr {$y2 - 0.145}] $yt
    }
}
# gate pin of INST to a track: the gate contact's metal1 widened away from the strips and over the
# source side (a rail pin), where its via1 sits
proc gpinx {inst} {global D; return [expr {$D($inst,x) + 0.3}]}
proc gpin {inst yt} {
    global D
    set x [expr {$D($inst,x) + 0.3}]
    if {$D($inst,gtop)} {
        set y1 $D($inst,g1); set y2 [expr {$y1 + 0.29}]
    } else {
        set y2 $D($inst,g2); set y1 [expr {$y2 - 0.29}]
    }
    r m1 [expr {$D($inst,x) - 0.1}] $y1 [expr {$x + 0.145}] $y2
    stub $x [expr {($y1 + $y2) / 2}] $yt
    return $x
}
sdpin K 0  $tX      ;# K drain -> x
sdpin N 0  $tX      ;# N drain -> x
sdpin Rs 0 $tX      ;# Rs drain -> x
sdpin Rs 1 $tMo     ;# Rs source -> m_own
sdpin Rt 0 $tMt     ;# Rt drain -> m_other
sdpin Ip 0 $tG      ;# Ip drain -> g
sdpin In 0 $tG      ;# In drain -> g
gpin K $tG          ;# K gate <- g
gpin N $tXo         ;# N gate <- xo
r m2 [expr {$xI + 0.3 - 0.145}] [expr {$tX - 0.26}] [expr {$xI + 0.3 + 0.145}] [expr {$tX + 0.26}]
via via1 [expr {$xI + 0.3}] $tX
via via2 [expr {$xI + 0.3}] $tX
# tracks
hw m3 $tG  [expr {[col In 0] - 0.145}] [expr {$xN + 0.445}]
hw m3 $tX  [expr {$xI + 0.155}] [expr {$xc2 + 0.2}]
hw m3 $tMo [expr {[col Rs 1] - 0.145}] [expr {$xc4 + 0.2}]
hw m3 $tMt [expr {[col Rt 0] - 0.145}] [expr {$xc4 + 0.2}]
hw m3 $tXo [expr {$xN + 0.155}] [expr {$xc2 + 0.2}]

# ---------------------------------------------------------------------------------------------- vdl_arb
# Both halves about the axis (y = 0) with the shared vdda rail, the crossings (M4) and the output stage
# (MW1, MW2, ML1-ML4: xschem/vdl_arb.sch) on the left of half A, with its q and qb tracks.
load vdl_arb
box values 0 0 0 0
getcell arb_half child 0 0 parent 0 0
identify xa
box values 0 0 0 0
getcell arb_half v child 0 0 parent 0 0
identify xb
r m1 0 -0.4 $WC 0.4
r nsd 0.25 -0.25 [expr {$WC - 0.25}] 0.25
r nsc 0.3 -0.1 [expr {$WC - 0.3}] 0.1
r nwell 0 -0.5 $WC 0.5
vw m3 0.5 [expr {-$HA}] $HA 0.5
stack 0.5 0 1 3
# crossings: x1 -> MN2 gate (c1), x2 -> MN1 gate (c2), m1 (c3), m2 (c4); each spans the same length
proc cross {x ya yb} {
    vw m4 $x [expr {min($ya, $yb) - 0.2}] [expr {max($ya, $yb) + 0.2}] 0.3
    via via3 $x $ya
    via via3 $x $yb
}
cross $xc1 $tX  [expr {-$tXo}]
cross $xc2 $tXo [expr {-$tX}]
cross $xc3 $tMo [expr {-$tMt}]
cross $xc4 $tMt [expr {-$tMo}]
# vss shields (M4, via4 to the stage's M5 sheet) outside c1 and c4, so each crossing has two neighbours
foreach x [list [expr {$xc1 - 0.6}] [expr {$xc4 + 0.6}]] {
    vw m4 $x [expr {-$tXo - 0.2}] [expr {$tXo + 0.2}] 0.3
    via via4 $x 0
}
# output stage in half A's rows: o1 = MW1/MW2, o2 = ML1/ML2, o3 = ML3/ML4
set o1 2.3
set o2 3.7
set o3 5.1
gdev MW1 sg13_lv_pmos 1    0.13 $o1 $yGp 1
gdev ML1 sg13_lv_pmos 0.2  0.13 $o2 $yGp 1
gdev ML3 sg13_lv_pmos 0.15 0.13 $o3 $yGp 1
gdev MW2 sg13_lv_nmos 0.6  0.13 $o1 $yGn 0
gdev ML2 sg13_lv_nmos 0.15 0.3  $o2 $yGn 0
gdev ML4 sg13_lv_nmos 0.5  0.13 $o3 $yGn 0
foreach m {MW1 ML1 ML3} {vw m1 [col $m 1] 0.3 $D($m,s1) 0.26}
foreach m {MW2 ML2 ML4} {vw m1 [col $m 1] $D($m,s2) [expr {$HA + 0.1}] 0.26}
# q track (m_own's height, free on this side) and qb track (m_other's height)
sdpin MW1 0 $tMo
sdpin MW2 0 $tMo
sdpin ML1 0 $tMo
sdpin ML2 0 $tMo
sdpin ML3 0 $tMt
sdpin ML4 0 $tMt
# gate links: ML1/ML2 (qb) and ML3/ML4 (q), jogged to their stacks
foreach {n p t} [list ML2 ML1 $tMt ML4 ML3 $tMo] {
    vw m1 $D($n,x) $D($p,g1) $D($n,g2) 0.26
    hw m1 $t $D($n,x) [expr {$D($n,x) + 0.445}] 0.29
    r m2 [expr {$D($n,x) + 0.155}] [expr {$t - 0.26}] [expr {$D($n,x) + 0.445}] [expr {$t + 0.26}]
    via via1 [expr {$D($n,x) + 0.3}] $t
    via via2 [expr {$D($n,x) + 0.3}] $t
}
hw m3 $tMo [expr {[col MW1 0] - 0.145}] [expr {$o3 + 0.445}]
hw m3 $tMt [expr {[col ML3 0] - 0.145}] [expr {$o2 + 0.445}]
# MW1 gate <- x1 (half A's x track, carried left); MW2 gate <- g2 (half B's g track, carried left and up
# through c5 onto the xo height, free on this side)
set gx [gpin MW1 $tX]
hw m3 $tX [expr {$gx - 0.145}] [expr {$xI + 0.3}]
set gx [gpin MW2 $tXo]
set xc5 6.4
hw m3 $tXo [expr {$gx - 0.145}] [expr {$xc5 + 0.2}]
hw m3 [expr {-$tG}] [expr {$xc5 - 0.2}] [expr {[col In 0] + 0.145}]
cross $xc5 $tXo [expr {-$tG}]
# the same track lengths on the other side (x2 and g1 carried as far), so that only the output stage's
# gates and the c5 crossing load one side more than the other
hw m3 [expr {-$tX}] [expr {[gpinx MW1] - 0.145}] [expr {$xI + 0.3}]
hw m3 $tG [expr {$xc5 - 0.2}] [expr {[col In 0] + 0.145}]
set QX [expr {$o3 + 0.3}]
set QY $tMo

# ---------------------------------------------------------------------------------------------- vdl_stage
# stop cell (mirrored) at the bottom, the arbiter, the start cell on top; ports labelled on metal here
set yArb [expr {$HC + $HA}]
set ySt  [expr {$HC + 2 * $HA}]
set HS   [expr {2 * $HC + 2 * $HA}]
set yWs  [expr {$ySt + $yC}]
set yWp  [expr {$HC - $yC}]
# stage NAME BRIDGE: BRIDGE 0 leaves out the last 0.6 um of s_out/p_out (the cells stop short of the
# edge), which is how the array's head dummy stays off stage 1's inputs (spice/vdl_array.spice: its
# outputs go nowhere, s0/p0 come from tdc_inbuf); every other stage is drawn with BRIDGE 1
proc stage {name bridge} {
    global HC HA yArb ySt HS yWs yWp WC xA xD yCap QX QY yVbn yVbp
    load $name
    box values 0 0 0 0
    getcell vdl_cell v child 0 0 parent 0 $HC
    identify xstop
    box values 0 0 0 0
    getcell vdl_arb child 0 0 parent 0 $yArb
    identify xarb
    box values 0 0 0 0
    getcell vdl_cell child 0 0 parent 0 $ySt
    identify xstart
    # M5 sheet over the arbiter: joins the two cells' cmim bottom plates (vss); it stops at the cells' vss
    # rails, clear of the cap landings
    r m5 [expr {$xA - 1.75}] [expr {$HC - 0.8}] [expr {$xD + 1.75}] [expr {$ySt + 0.8}]
    pin s_in  m2 0.1 $yWs 1
    pin p_in  m2 0.1 $yWp 2
    if {$bridge} {
        hw m2 $yWs [expr {$WC - 0.7}] $WC 0.2
        hw m2 $yWp [expr {$WC - 0.7}] $WC 0.2
        pin s_out m2 [expr {$WC - 0.1}] $yWs 3
        pin p_out m2 [expr {$WC - 0.1}] $yWp 4
    } else {
        pin s_out m2 [expr {$WC - 0.7}] $yWs 3
        pin p_out m2 [expr {$WC - 0.7}] $yWp 4
    }
    pin q     m3 $QX [expr {$yArb + $QY}] 5
    pin vbn_s m4 0.3 [expr {$ySt + $yVbn}] 6
    pin vbp_s m4 0.3 [expr {$ySt + $yVbp}] 7
    pin vbn_p m4 0.3 [expr {$HC - $yVbn}] 8
    pin vbp_p m4 0.3 [expr {$HC - $yVbp}] 9
    pin vdda  m1 [expr {$WC / 2}] [expr {$HS - 0.4}] 10
    pin vss   m1 [expr {$WC / 2}] [expr {$ySt + 0.4}] 11
}
stage vdl_stage_head 0
stage vdl_stage 1
gds write vdl_stage.gds
puts "STAGE size: $WC x $HS um"

# ---------------------------------------------------------------------------------------------- vdl_array
# 42 stages stepped by WC (abutment joins chains, bias lines and rails), and at each end a block of cmim
# decoupling: vbn_s and vbn_p to vss, vbp_s and vbp_p to vdda (the PMOS gate bias is held against its
# source, as in tdc_bias), and vdda to vss. 8 um x 8 um plates (96 fF): five stacked fill the stage's
# height; they keep the lines quiet against the chains' edges near the array's ends, the bulk
# decoupling (pF) being in tdc_bias.
set NS 42
set WE 11.8  ;# end block width: a 9.2 um cap bottom plate, 2.1 um for the landings, 0.5 um margin
set uL 1.5   ;# landing column, from the array's edge
set uC 6.7   ;# cap centres
load vdl_array
set names xdummy_head
for {set k 1} {$k <= 40} {incr k} {lappend names xstage_$k}
lappend names xdummy_tail
for {set k 0} {$k < $NS} {incr k} {
    box values 0 0 0 0
    getcell [expr {$k ? "vdl_stage" : "vdl_stage_head"}] child 0 0 parent [expr {$k * $WC}] 0
    identify [lindex $names $k]
}
set cap8 [magic::gencell_makecell sg13g2::cap_cmim w 8 l 8]
# stage-frame heights of the rails and bias lines
set rVddB 0.4
set rVssP [expr {$HC - 0.4}]
set rVddA $yArb
set rVssS [expr {$ySt + 0.4}]
set rVddT [expr {$HS - 0.4}]
set lVbnS [expr {$ySt + $yVbn}]
set lVbpS [expr {$ySt + $yVbp}]
set lVbnP [expr {$HC - $yVbn}]
set lVbpP [expr {$HC - $yVbp}]
# end block at the array edge X0, growing in direction DIR (-1 left, +1 right); u is the distance out
proc X {u} {global X0 DIR; return [expr {$X0 + $DIR * $u}]}
proc ru {layer u1 y1 u2 y2} {r $layer [expr {min([X $u1], [X $u2])}] $y1 [expr {max([X $u1], [X $u2])}] $y2}
proc endblock {x0 dir} {
    global WE uL uC cap8 rVddB rVssP rVddA rVssS rVddT lVbnS lVbpS lVbnP lVbpP X0 DIR
    set X0 $x0
    set DIR $dir
    foreach y [list $rVddB $rVssP $rVddA $rVssS $rVddT] {ru m1 0 [expr {$y - 0.4}] $WE [expr {$y + 0.4}]}
    # cap: centre height, bias line (or "" for the vdda-vss cap), the rail under its bottom plate
    foreach {yc line rail} [list 4.6 $lVbpP $rVddB  14.5 $lVbnP $rVssP  25.5 "" $rVssS \
                                 35.6 $lVbnS $rVssS  46.4 $lVbpS $rVddT] {
        box values 0 0 0 0
        getcell $cap8 child 0 0 parent [X $uC] $yc
        # bottom plate (M5) down to its rail
        set y1 [expr {min($yc - 4.6, $rail - 0.4)}]
        set y2 [expr {max($yc + 4.6, $rail + 0.4)}]
        ru m5 [expr {$uC - 4.6}] $y1 [expr {$uC + 4.6}] $y2
        foreach du {-2.5 2.5} {stack [X [expr {$uC + $du}]] $rail 1 5}
        # top plate (TopMetal1) to the landing column: TopVia1 on an M5 island, via4 to M4
        ru m6 [expr {$uL - 0.63}] [expr {$yc - 0.82}] $uC [expr {$yc + 0.82}]
        ru m5 [expr {$uL - 0.31}] [expr {$yc - 0.31}] [expr {$uL + 0.31}] [expr {$yc + 0.31}]
        via via5 [X $uL] $yc 0.62 0.62
        if {$line ne ""} {
            stack [X $uL] $yc 4 5
            ru m4 0 [expr {$line - 0.2}] [expr {$uL + 0.2}] [expr {$line + 0.2}]
            vw m4 [X $uL] [expr {min($yc, $line) - 0.2}] [expr {max($yc, $line) + 0.2}] 0.4
        } else {
            stack [X $uL] $yc 1 5   ;# the vdda-vss cap: top plate onto the axis vdda rail
        }
    }
}
endblock 0 -1
endblock [expr {$NS * $WC}] 1
# the head dummy's inputs tied to vss: its in wires (over the vss rails) carried out to a via1 on the rail
foreach yw [list $yWs $yWp] {
    hw m2 $yw -0.645 0 0.3
    via via1 -0.5 $yw
}
pin s0 m2 [expr {$WC + 0.1}] $yWs 1
pin p0 m2 [expr {$WC + 0.1}] $yWp 2
for {set k 40} {$k >= 1} {incr k -1} {pin q$k m3 [expr {$k * $WC + $QX}] [expr {$yArb + $QY}] [expr {43 - $k}]}
pin vbn_s m4 -0.3 $lVbnS 43
pin vbp_s m4 -0.3 $lVbpS 44
pin vbn_p m4 -0.3 $lVbnP 45
pin vbp_p m4 -0.3 $lVbpP 46
pin vdda  m1 -3 $rVddT 47
pin vss   m1 -3 $rVssS 48
gds write vdl_array.gds
# every cell as .mag too (the stage and array reference the cells and devices)
writeall force
puts "ARRAY size: [expr {$NS * $WC + 2 * $WE}] x $HS um"

quit -noprompt
