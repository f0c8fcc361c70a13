# vdl_array.tcl: the drawn vernier stage (vdl_stage) and the 42-stage array (vdl_array) of clivern.
# Run from build/layout: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
#   ../../layout/vdl_array.tcl   (writes vdl_stage.gds/.mag and vdl_array.gds/.mag in the current folder)
#
# Floorplan of one stage (x is the chain direction; the stage abuts its neighbours left and right):
#   vdda rail        ------------------------------------------------------------------ top
#   start vdl_cell   PMOS row (M1 M2 M6 M5) | gap: x (M2), vbp_s/vbn_s (M4) over shields (M3) | NMOS row, cmim
#   vss rail         with s_in/s_out (M3) over it
#   arbiter half A   T over N beside the axis, K and the inverter to the left, Rs/Rt to the right (d side);
#   axis             nwell band and island across it, vdda rail; the x, xo and m crossings; output stage left
#   arbiter half B   the mirror image of half A (clk side)
#   vss rail         with p_in/p_out (M3) over it
#   stop vdl_cell    the same cell as the start one, mirrored about the stage's horizontal axis
#   vdda rail        ------------------------------------------------------------------ bottom
# The start and stop sides are one drawing each (vdl_cell, arb_half) placed twice, the second mirrored,
# so every start node sees the mirror image of its stop twin's neighbours, taps included.
# Layers: M1 devices, gate links and rails; M2 the x wire, taps, trunks, the arbiter's tracks and a vss sheet
# over the NMOS starvers; M3 buses, s_in/s_out, the shields under the bias lines, the arbiter's crossings and
# the vdda strap; M4 bias lines; M5/TopMetal1 (m6) the cmim plates, and an M5 sheet (vss) over the arbiter
# joining the two cells' bottom plates.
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
proc stack {x y lo hi {w 0.4} {h 0.4}} {
    for {set m [expr {$lo + 1}]} {$m < $hi} {incr m} {
        r m$m [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
    }
    for {set m $lo} {$m < $hi} {incr m} {via via$m $x $y}
}
# The same stack with every level's via drawn as one contact area W x H (Magic cuts it into an array)
proc stackarr {x y lo hi w h} {
    for {set m $lo} {$m < $hi} {incr m} {via via$m $x $y $w $h}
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
# (inverter 2), D = M5 over M8 (starvers of inverter 2); the bias lines run over the gap between the rows on
# M4, above shields; in and out run over the vss rail, only x (between columns B and C) in the gap.
set WC   16.8 ;# stage pitch: four device columns, the vdda strap channel (x < 1) and 0.75 um to the edge
set HC   16.3 ;# cell height: rail, 4 um NMOS row, gap, 8 um PMOS row, rail
set xA   3.8
set xB   7.63
set xC   9.75
set xD   13.58
set yNt  5.2  ;# top of the NMOS diffusions (gate contacts above)
set yPb  6.9  ;# bottom of the PMOS diffusions (gate contacts below)
set yW   6.05 ;# x chain wire (M2) in the gap, and the nwell's edge
set yC   0.4  ;# s_in and s_out (M3) over the vss rail, away from the starvers' gate bars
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

# Shields (M3) between the bias lines and what runs under them (x, the gate links, the trunks): vss under
# vbn (it also covers x), vdda under vbp, so that an edge's charge returns to a rail and not to a bias line
# (with the chain in the gap each line took ~1.3 fF from its chain per stage). Holes for the bias via stacks
# (drawn next); the vdda one joins the strap, the vss one reaches the cmim bottom plates (M5) beside each cap.
# Both shields are wider than 0.39 um, so the kit's rule M3.e asks 0.24 um beside them wherever they run
# side by side over more than 1 um: between the two, and between the vss one's end and the vdda strap.
set yShn1 4.79 ;# clear of the x/out buses at yBn2 (M3, 0.24 for a long run)
set yShn2 6.235 ;# over the x wire (M2, top at 6.195) with 0.04 to spare
set yShp1 6.475 ;# 0.24 over the vss shield (M3.e)
set yShp2 7.6  ;# clear of the x/out buses at yBp2 (M3)
r m3 0.99 $yShn1 $WC $yShn2  ;# 0.24 from the vdda strap (x 0.25 to 0.75, M3.e)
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
# via1/via2 sit 0.6 from the gap's middle (an M2 pad beside the chain there took ~0.09 fF), then M3 to via3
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
# chain wire: in over the vss rail (M3, 0.2 wide; M2 under the strap), up at xU (M2) to the B gates' link;
# B drains (x) through the gap (M2) to the C gates' link; C drains (out) down the tap strip and over the vss
# rail to the right edge. Only x runs in the gap: in and out there, beside the starvers' gate bars, took
# ~0.1 fF each from every bias line.
hw m2 $yC 0 1.15 0.2
via via2 1.15 $yC
hw m3 $yC 1.15 $xU 0.2
via via2 $xU $yC
vw m2 $xU [expr {$yC - 0.145}] 5.745 0.2
hw m2 5.6 $xU [expr {$xB + 0.145}]
via via1 $xB 5.6
hw m2 $yW [expr {[col M2 2] - 0.1}] [expr {$xC + 0.145}]
via via1 $xC $yW
via via2 [col M6 2] $yC
hw m3 $yC [col M6 2] [expr {$WC - 0.4}] 0.2
via via2 [expr {$WC - 0.4}] $yC   ;# the stage bridges the last 0.25 um on M2
r m2 [expr {$WC - 0.545}] [expr {$yC - 0.25}] [expr {$WC - 0.255}] [expr {$yC + 0.25}]   ;# M2 area
# x and out trunks: the right drain strip of each inverter pair joined across the gap
foreach {n p} {M3 M2 M7 M6} {
    set x [col $p 2]
    vw m2 $x $yBn2 [expr {$D($p,s1) + 0.29}] 0.29
    via via1 $x [expr {$D($p,s1) + 0.145}]
}
# tap: out carries on down the same strip, through the NMOS row, to its wire over the vss rail (the arbiter
# takes its input from that wire)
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
set yL 2.0  ;# the landings' height: under nn1/nn2 (M3), 3.3 um from the vbn line (M4)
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
    # on two starver drain strips (vss), in the M1 band between the rail and the M2 sheet: 2 x 2 cuts a level
    # (review W1: four single cuts a level made 9 ohm from the cell's rail to its M5 plates, now 2.3)
    foreach i {2 6} {
        stackarr [col $m $i] 1.15 1 5 0.7 0.61
        r m2 [expr {[col $m $i] - 0.35}] 0.845 [expr {[col $m $i] + 0.35}] 1.55   ;# onto the M2 sheet
    }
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
# A's names: T = MT1 (s, in, vss), N = MN1 (x, xo, s), In = MI2 (g, x, vss), Ip = MI1 (g, x, vdda),
# K = MK1 (x, g, vdda), Rs = MR2 (x, in, m_own), Rt = MR3 (m_other, in, vdda), X = MX2 (xo, x, vdda), the
# restoring cross P of the other node; in = d for half A.
# y = 0 is the axis. Drawn tight about the latch node x: N sits at the axis with its gate contact (xo)
# toward the other half's N; K and the inverter (Ip over In) sit to its left, in an nwell band along the
# axis (vdda rail on the axis), X, Rs and Rt to its right in an nwell island; T stands on N. x and xo reach
# the other half through two short crossings at the axis, m_own and m_other through two more (vdl_arb).
# X stands next to N's gate contact: its drain joins xo on metal1, its gate takes x from the track below.
# The input comes down on M2 from the chain wire over the cell's vss rail; vss is taken up to the M5 sheet.
set xN  9.4              ;# N (and T above it)
set xK  [expr {$xN - 1.45}] ;# K: nwell 0.31 from N's diffusion
set xI  [expr {$xK - 1.1}]  ;# Ip/In, 0.29 from K (diffusion)
set xX  [expr {$xN + 1.8}]  ;# X, first in the island (nwell 0.65 from N's diffusion)
set xR  [expr {$xX + 1.36}] ;# Rs, Rt in the island, 0.64 apart (m_own beside m_other); 1.36 (four of the tap's
                             # contact pitches) from X
set xRt [expr {$xR + 1.5}]
set xd  [expr {($xR + $xRt) / 2}] ;# the input's M2, between Rs and Rt
set yGp 1.9              ;# PMOS gate contacts, on top
set yNg 1.15             ;# N's gate contact, toward the axis
set yIg 2.24             ;# In's gate contact above the band, 0.18 from Ip's (their pads merge)
set yG1 [expr {$yIg + 0.46}] ;# g's M2 across to K, on In's drain
set YW  2.0              ;# top of the nwell band and island
set tx  0.45             ;# M2 tracks at the axis, 0.6 apart or more: x (and m_own) ...
set tg  $yNg             ;# ... xo (N's gate contact) ...
set tmt 1.2              ;# ... and m_other
set c1  [expr {$xN - 0.255}]  ;# N's drain column
set c2  [expr {$xN + 0.25}]   ;# x/xo crossings (M3, 0.7 pitch), see vdl_arb
set c3  [expr {$c2 + 0.7}]
set c4  [expr {$xR + 0.8}]    ;# m crossings
set c5  [expr {$c4 + 0.7}]

load arb_half
# gdev: a one-finger device placed by its gate contact's centre (X, YGATE), gate contact on top (TOP 1)
# or at the bottom; the generator's cell is made once to measure the contact's offset, then placed
proc gdev {inst type w l x ygate top {orient 0} {nf 1}} {
    global D
    # conn_gates 0: with one finger the generator would otherwise widen the gate contact's metal1 over
    # the source and drain; two fingers keep it, joining their gates
    set par [list w $w l $l nf $nf topc [expr {$top ? 1 : 0}] botc [expr {$top ? 0 : 1}] \
        conn_gates [expr {$nf > 1}]]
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
    dev $inst $type $x [expr {$ygate - $off}] $orient $par
    set D($inst,gtop) $top
}
# strip INST I (metal1 of a source/drain column) lengthened to Y
proc ext {inst i y} {
    global D
    set x [col $inst $i]
    r m1 [expr {$x - 0.13}] [expr {min($y, $D($inst,s1))}] [expr {$x + 0.13}] [expr {max($y, $D($inst,s2))}]
}
# a via1 (and the via2 above it when TWO) with its M2 pad at (X, Y)
proc v12 {x y {two 0}} {
    r m2 [expr {$x - 0.145}] [expr {$y - 0.25}] [expr {$x + 0.145}] [expr {$y + 0.25}]
    via via1 $x $y
    if {$two} {via via2 $x $y}
}
gdev N  sg13_lv_nmos 2.6  0.13 $xN  $yNg 0
gdev T  sg13_lv_nmos 2.63 0.13 $xN [expr {$D(N,y2) + 0.6 + 2.625 + 0.22}] 1 0 3 ;# three fingers of 2.63 um
                         ;# (7.89 um: the offset at ss_cold, F38); gates' ends 0.24 apart
gdev K  sg13_lv_pmos 0.7  0.13 $xK  $yGp 1
gdev Ip sg13_lv_pmos 1.1  0.13 $xI  $yGp 1   ;# down to 0.25 above the axis rail (metal1 of its strips)
gdev In sg13_lv_nmos 0.75 0.13 $xI  $yIg 0   ;# up from its gate contact, under its vss stack
gdev Rs sg13_lv_pmos 0.15 0.13 $xR  $yGp 1
gdev Rt sg13_lv_pmos 0.15 0.13 $xRt $yGp 1
gdev X  sg13_lv_pmos 0.15 0.13 $xX  $yGp 1
# vdda: PMOS sources down to the axis rail (drawn in vdl_arb)
foreach {m i} {K 0 Ip 0 Rt 1 X 1} {ext $m $i 0.3}
# vss: T's sources (its columns 1 and 3) and In's up to via stacks onto the stage's M5 sheet
set yTs [expr {($D(T,s1) + $D(T,s2)) / 2}]
foreach i {1 3} {stack [col T $i] $yTs 1 5}
ext In 0 3.8
stack [col In 0] 3.6 1 5
# s: T's drains (its columns 0 and 2) onto N's source, by a metal1 bar in the gap between the two devices
set yS [expr {($D(N,s2) + $D(T,s1)) / 2}]
foreach i {0 2} {vw m1 [col T $i] [expr {$yS - 0.1}] $D(T,s1) 0.26}
vw m1 [col N 1] $D(N,s2) [expr {$yS + 0.1}] 0.26
r m1 [expr {[col T 0] - 0.13}] [expr {$yS - 0.1}] [expr {[col T 2] + 0.13}] [expr {$yS + 0.1}]
# x: K's drain to N's drain (metal1 under K's gate contact), on to the axis (M2 down N's drain column) and
# to Rs's drain (the x track, M2); up to the inverter's gates on M3
r m1 [expr {[col K 1] - 0.13}] 1.44 [expr {$c1 + 0.13}] 1.61
vw m2 $c1 [expr {$tx - 0.145}] 1.745 0.29
via via1 $c1 1.6
hw m2 $tx [expr {$c1 - 0.145}] [expr {[col Rs 0] + 0.145}]
ext Rs 0 1.21
vw m2 [col Rs 0] [expr {$tx - 0.145}] 1.5 0.29
via via1 [col Rs 0] 1.355
r m1 [expr {$xI - 0.6}] 1.82 [expr {$xI + 0.13}] [expr {$yIg + 0.08}]   ;# Ip's and In's gate contacts, one pad
r poly [expr {$xI - 0.15}] $yGp [expr {$xI + 0.15}] $yIg
v12 [expr {$xI - 0.45}] 2.0 1
hw m3 2.0 [expr {$xI - 0.6}] [expr {[col K 1] + 0.145}]
vw m2 [col K 1] 1.255 2.145 0.29
via via1 [col K 1] 1.4
via via2 [col K 1] 2.0
# xo: N's gate contact widened to the xo track (M2) at c2..c3
r m1 [expr {$xN - 0.13}] [expr {$tg - 0.105}] [expr {$c3 + 0.145}] [expr {$tg + 0.105}]
via via1 $c3 $tg   ;# clear of N's source strip
hw m2 $tg [expr {$c2 - 0.145}] [expr {$c3 + 0.145}]
# g: Ip's and In's drains joined on M2, over to K's gate contact (lengthened up to it)
ext In 1 [expr {$yG1 + 0.2}]
vw m2 [col Ip 1] 1.205 [expr {$yG1 + 0.145}] 0.29
via via1 [col Ip 1] 1.35
via via1 [col Ip 1] $yG1
hw m2 $yG1 [expr {[col Ip 1] - 0.145}] [expr {$xK + 0.145}]
r m1 [expr {$xK - 0.13}] 1.82 [expr {$xK + 0.13}] [expr {$yG1 + 0.15}]
via via1 $xK $yG1
# X: its drain down to xo's metal1 (N's gate contact widened on to it), its gate up from the x track (M2)
# to a via1 just over its gate contact
ext X 0 $tg
r m1 [expr {$c3 + 0.145}] [expr {$tg - 0.105}] [expr {[col X 0] + 0.13}] [expr {$tg + 0.105}]
r m1 [expr {$xX - 0.13}] [expr {$yGp - 0.105}] [expr {$xX + 0.13}] [expr {$yGp + 0.345}]
vw m2 $xX [expr {$tx - 0.145}] [expr {$yGp + 0.345}] 0.29
via via1 $xX [expr {$yGp + 0.2}]
# m_own (Rs's source) and m_other (Rt's drain) down to their tracks at the axis
ext Rs 1 1.21
ext Rt 0 1.21
vw m2 [col Rs 1] [expr {$tx - 0.145}] 1.5 0.29
via via1 [col Rs 1] 1.355
hw m2 $tx [expr {[col Rs 1] - 0.145}] [expr {$c5 + 0.145}]
vw m2 [col Rt 0] [expr {$tmt - 0.145}] 1.5 0.29
via via1 [col Rt 0] 1.355
hw m2 $tmt [expr {$c4 - 0.145}] [expr {$c5 + 0.145}]
# in: Rs's and Rt's gate contacts joined; the input's M2 comes down from the chain wire (over the cell's
# vss rail, HA + 0.4) by T's gate contact (widened to it) to them
r m1 [expr {$xR - 0.13}] [expr {$yGp - 0.105}] [expr {$xRt + 0.13}] [expr {$yGp + 0.105}]
set yTg [expr {($D(T,g1) + $D(T,g2)) / 2}]
r m1 [expr {$xN - 0.13}] [expr {$yTg - 0.105}] [expr {$xd + 0.145}] [expr {$yTg + 0.105}]
vw m2 $xd [expr {$yGp - 0.145}] [expr {$HA + 0.545}] 0.29
via via2 $xd [expr {$HA + 0.4}]
via via1 $xd $yGp
via via1 $xd $yTg

# ---------------------------------------------------------------------------------------------- vdl_arb
# Both halves about the axis (y = 0): the nwell band and island across the axis with their vdda rail (joined
# to the stage's vdda strap), the four crossings, and the output stage (xschem/vdl_arb.sch: MW1, MW2,
# ML1-ML4) on the left: MW1 (gate x1) and the keeper in half A beside the inverter, MW2 (gate g2) in half B
# below the band, beside the other inverter.
load vdl_arb
box values 0 0 0 0
getcell arb_half child 0 0 parent 0 0
identify xa
box values 0 0 0 0
getcell arb_half v child 0 0 parent 0 0
identify xb
set bx2 [expr {$xK + 0.735}]        ;# band: nwell 0.31 clear of N's diffusion
set ix1 [expr {$xX - 0.745}]        ;# island
set ix2 [expr {$xRt + 0.745}]
r nwell 0.9 [expr {-$YW}] $bx2 $YW
r nwell $ix1 [expr {-$YW}] $ix2 $YW
r m1 0 -0.4 $WC 0.4   ;# the full width: the array's ends take vdda from it
foreach {a b} [list 1.15 [expr {$bx2 - 0.25}] [expr {$ix1 + 0.25}] [expr {$ix2 - 0.25}]] {
    r nsd $a -0.25 $b 0.25
    r nsc [expr {$a + 0.05}] -0.1 [expr {$b - 0.05}] 0.1
}
vw m3 0.5 [expr {-$HA}] $HA 0.5
stack 0.5 0 1 3
# crossings (M3) at the axis: x1 -> MN2's gate (c2), x2 -> MN1's gate (c3), m1 (c4), m2 (c5); the two of a
# pair are the same length and see the same tracks
proc cross {x ya yb} {
    vw m3 $x [expr {min($ya, $yb) - 0.145}] [expr {max($ya, $yb) + 0.145}] 0.29
    via via2 $x $ya
    via via2 $x $yb
}
cross $c2 $tx [expr {-$tg}]
cross $c3 $tg [expr {-$tx}]
cross $c4 $tx [expr {-$tmt}]
cross $c5 $tmt [expr {-$tx}]
# output stage. MW1 in the band beside Ip, its gate on the inverter's pad (x1); MW2 under the band in half B,
# its gate from g2 (M3 from half B's g column). Keeper: ML1 over ML2 (gate qb, out q), ML3 over ML4 (gate
# q, out qb), as the inverter is drawn. q on M2 (MW2 to MW1 across the axis, and the keeper), its track (M3)
# to ML3/ML4's gates; qb on M2.
set o1 [expr {$xI - 1.35}]   ;# MW1: two fingers
set o2 [expr {$o1 - 1.5}]
set o3 [expr {$o2 - 1.2}]
set oW [expr {$o2 + 0.37 + 0.255}]  ;# MW2's drain under ML2's
gdev MW1 sg13_lv_pmos 1    0.13 $o1 $yGp 1 0 2   ;# 2 x 1 um
gdev ML1 sg13_lv_pmos 0.2  0.13 $o2 $yGp 1
gdev ML2 sg13_lv_nmos 0.15 0.3  $o2 $yIg 0
gdev ML3 sg13_lv_pmos 0.15 0.13 $o3 $yGp 1
gdev ML4 sg13_lv_nmos 0.5  0.13 $o3 $yIg 0
gdev MW2 sg13_lv_nmos 1.2  0.13 $oW [expr {-$yIg}] 1
foreach {m i} {MW1 0 MW1 2 ML1 0 ML3 0} {ext $m $i 0.3}
r m1 [expr {$o1 - 0.13}] 1.82 [expr {$xI - 0.6}] 1.98         ;# MW1's gate onto the inverter's pad
# q: one M2 column from MW2's drain (half B) across the axis to ML2's drain, with MW1's and ML1's drains
set xq [col ML2 1]
ext ML2 1 [expr {$yG1 + 0.2}]
vw m2 $xq [expr {-$yG1 - 0.145}] [expr {2.9 + 0.145}] 0.29
via via1 $xq [expr {-$yG1}]
via via1 $xq $yG1
ext MW1 1 0.75
hw m2 1.0 [expr {$xq - 0.145}] [expr {[col MW1 1] + 0.145}]
via via1 [col MW1 1] 1.0
ext ML1 1 1.21
v12 [col ML1 1] 1.355
# q track (M3) to ML3/ML4's gates (one pad, widened left)
via via2 $xq 2.9
hw m3 2.9 [expr {$o3 - 0.545}] [expr {$xq + 0.145}]
r m1 [expr {$o3 - 0.55}] 1.82 [expr {$o3 + 0.13}] [expr {$yIg + 0.08}]
foreach x [list $o2 $o3] {r poly [expr {$x - 0.15}] $yGp [expr {$x + 0.15}] $yIg}
v12 [expr {$o3 - 0.4}] 2.0
vw m2 [expr {$o3 - 0.4}] 1.75 [expr {2.9 + 0.145}] 0.29
via via2 [expr {$o3 - 0.4}] 2.9
# qb: ML3's and ML4's drains (M2), to ML1/ML2's gates (one pad, widened left below ML2's strips)
ext ML3 1 1.21
ext ML4 1 [expr {$yG1 + 0.2}]
vw m2 [col ML3 1] 1.21 [expr {$yG1 + 0.145}] 0.29
via via1 [col ML3 1] 1.355
via via1 [col ML4 1] $yG1
r m1 [expr {$o2 - 0.55}] 1.795 [expr {$o2 + 0.13}] 2.085
r m1 [expr {$o2 - 0.13}] 1.82 [expr {$o2 + 0.13}] [expr {$yIg + 0.08}]
hw m2 1.94 [expr {[col ML3 1] - 0.145}] [expr {$o2 - 0.255}]
via via1 [expr {$o2 - 0.4}] 1.94
# vss of the keeper's NMOS and of MW2: up (down) to stacks onto the M5 sheet
foreach m {ML2 ML4} {ext $m 0 3.9; stack [col $m 0] 3.7 1 5}
ext MW2 1 -3.9
stack [col MW2 1] -3.65 1 5 0.29 0.5
# g2 to MW2's gate: from half B's g column (M2) on M3, then M2 up to MW2's gate contact (widened right)
set yG2 -2.6   ;# between half B's x (M3, -2.0) and In's vss stack
via via2 [col Ip 1] $yG2
hw m3 $yG2 [expr {$oW + 0.155}] [expr {[col Ip 1] + 0.145}]
r m1 [expr {$oW - 0.13}] [expr {-$yIg - 0.08}] [expr {$oW + 0.445}] [expr {-$yIg + 0.08}]
r m1 [expr {$oW + 0.155}] [expr {-$yIg - 0.08}] [expr {$oW + 0.445}] -1.805   ;# up, clear of MW2's strips
via via2 [expr {$oW + 0.3}] $yG2
vw m2 [expr {$oW + 0.3}] [expr {$yG2 - 0.145}] -1.805 0.29
via via1 [expr {$oW + 0.3}] -1.95
set QX [expr {$o3 - 0.4}]
set QY 2.9

# ---------------------------------------------------------------------------------------------- vdl_stage
# stop cell (mirrored) at the bottom, the arbiter, the start cell on top; ports labelled on metal here
set yArb [expr {$HC + $HA}]
set ySt  [expr {$HC + 2 * $HA}]
set HS   [expr {2 * $HC + 2 * $HA}]
set yWs  [expr {$ySt + $yC}]
set yWp  [expr {$HC - $yC}]
# ---------------------------------------------------------------------------------------------- supply
# The stage's part of the array's supply (review W1), drawn in the start half and mirrored about the
# arbiter's axis (y -> HS - y) into the stop half, so that start and stop see mirror-image neighbours:
# - TopMetal2 straps along the chain direction, abutted over the whole array and fed from both of its ends:
#   vdda over each cell's PMOS row (y 45.0 to 51.0, 6 um: 0.35 ohm from the pins to the array's middle),
#   vss over the arbiter (y 17.0 to 34.0). None lies over a chain node's cmim plate (TopMetal1, y <= 38.4);
#   the decoupling plates below shield the chain's buses. (A vdda strap over the axis would need 5 um to each
#   vss strap beside it, TM2.bR: the arbiter's axis rail keeps its M3 strap to the outer rails.)
# - taps in every stage: the outer vdda rail through via1-via4 arrays along it (2 rows, 15.5 um), TopVia1 and
#   TopVia2 on a TopMetal1 strip; vss from the M5 sheet (the cmim bottom plates, stacked to the cells' rails)
#   through TopVia1 to a TopMetal1 bar over each half of the arbiter, TopVia2 to the strap.
# - local decoupling over the PMOS row (cmim, bottom plate M5, top plate TopMetal1):
#   cp: vbp to vdda, bottom plate on the vbp line (via4), top plate on the vdda strip;
#   cd: vdda to vss, bottom plate the M5 vss sheet carried up from the arbiter, top plate on the vdda strip;
#   cn: vbn to vss, bottom plate the same sheet, top plate down to a landing on the vbn line (TopVia1, via4),
#   between columns B and C, where no chain node's plate lies under it: over column D, beside the out node's
#   plate, its landing coupled 0.12 fF a stage from out into vbn and doubled the kick (docs/failures.md F37).
# TopMetal1 strips stop 0.82 um from the stage's sides (1.64 um between stages and to the end blocks' plates).
proc ys {y} {global HS; return [expr {$HS - $y}]}
# paint a rectangle given in the start half's coordinates, and its mirror image in the stop half
proc r2 {layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    r $layer $x1 [ys $y2] $x2 [ys $y1]
}
proc e2 {layer x1 y1 x2 y2} {
    foreach {a b} [list $y1 $y2 [ys $y2] [ys $y1]] {
        box values [s $x1] [s $a] [s $x2] [s $b]
        erase $layer
    }
}
set capPD [list cp 2.9 44.85 4.0 6.7  cd 13.97 44.1 4.4 8.2  cn 8.9 44.905 3.26 5.39]
proc supply {} {
    global WC capPD
    # outer vdda rail (y 50.0 to 50.8): via1-via4 arrays, an M5 strip, TopVia1 in pairs between single TopVia2
    foreach v {via1 via2 via3 via4} {r2 $v 1.0 50.1 16.5 50.8}
    r2 m5 0 49.4 $WC 50.8
    r2 m6 0.82 49.08 [expr {$WC - 0.82}] 50.98
    for {set i 0} {$i < 4} {incr i} {
        set x [expr {1.2 + 3.6 * $i}]
        r2 via5 $x 49.4 [expr {$x + 1.46}] 50.02
        r2 via6 [expr {$x + 1.56}] 49.08 [expr {$x + 3.46}] 50.98
    }
    r2 m7 0 45.0 $WC 51.0
    # vss: TopVia1 from the M5 sheet to a TopMetal1 bar over the arbiter, TopVia2 to the strap
    r2 via5 2.4 33.0 15.0 33.62
    r2 m6 0.82 29.0 [expr {$WC - 0.82}] 34.0
    r2 via6 1.0 29.6 15.8 31.5
    r m7 0 17.0 $WC 34.0
    # decoupling: the M5 vss sheet carried up over the PMOS row (cd's and cn's bottom plate), cp's own plate
    r2 m5 6.1 39.2 16.2 48.8
    r2 m5 0.3 40.9 5.5 48.8
    r2 via4 0.5 41.17 5.3 41.46                 ;# cp's plate onto the vbp line
    # cn's landing: the vbn line widened up to a via4, an M5 island in a hole of the sheet, TopVia1
    e2 m5 8.02 39.79 9.84 41.61
    r2 m4 8.68 40.0 9.18 40.8
    r2 via4 8.785 40.455 9.075 40.745
    r2 m5 8.62 40.39 9.24 41.01
    r2 via5 8.62 40.39 9.24 41.01
    r2 m6 8.13 40.07 9.77 43.0
    foreach {name xc yc w l} $capPD {
        set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
        foreach {side y} [list s $yc p [ys $yc]] {
            box values 0 0 0 0
            getcell $cell child 0 0 parent $xc $y
            identify x${name}_$side
        }
        # top plate over the cap's contact area (the cap less 0.2 um a side)
        set x1 [expr {$xc - $w / 2 + 0.2}]
        set x2 [expr {$xc + $w / 2 - 0.2}]
        set y1 [expr {$yc - $l / 2 + 0.2}]
        set y2 [expr {$yc + $l / 2 - 0.2}]
        if {$name ne "cn"} {set y2 49.08}   ;# cp and cd: on to the vdda strip
        r2 m6 $x1 $y1 $x2 $y2
    }
}

# stage NAME BRIDGE: BRIDGE 0 leaves out the last 0.4 um of s_out/p_out (the cells stop short of the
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
    # rails, clear of the cap landings, and is open over the latch and the output stage (-0.2 fF on x1/x2)
    r m5 [expr {$xA - 1.75}] [expr {$HC - 0.8}] [expr {$xD + 1.75}] [expr {$ySt + 0.8}]
    box values 2.4 [expr {$yArb - 3.1}] 14.0 [expr {$yArb + 3.1}]
    erase m5
    supply
    pin s_in  m2 0.1 $yWs 1
    pin p_in  m2 0.1 $yWp 2
    if {$bridge} {
        hw m2 $yWs [expr {$WC - 0.4}] $WC 0.2
        hw m2 $yWp [expr {$WC - 0.4}] $WC 0.2
        pin s_out m2 [expr {$WC - 0.1}] $yWs 3
        pin p_out m2 [expr {$WC - 0.1}] $yWp 4
    } else {
        pin s_out m2 [expr {$WC - 0.4}] $yWs 3
        pin p_out m2 [expr {$WC - 0.4}] $yWp 4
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
# the supply straps (TopMetal2, drawn in each stage) carried over both end blocks to the array's ends. vdda and
# vss are each one pin, at the straps' middle (between stages 20 and 21), where the chip's grid joins them: each
# half of the array is then fed from its inner end, so the farthest stage is half the array away, as when feeding
# both ends (review W1). Pins at both ends were drawn first, but the extraction keeps one label of a port and leaves the other no
# piece of its own, so the rails' ladder fed the array from one end only (docs/failures.md F32).
set xE1 [expr {-$WE}]
set xE2 [expr {$NS * $WC + $WE}]
foreach {y1 y2} [list 45.0 $HS 0 [ys 45.0] 17.0 34.0] {r m7 $xE1 $y1 $xE2 $y2}
pin vdda  m7 [expr {$NS * $WC / 2}] 48.0 47
pin vss   m7 [expr {$NS * $WC / 2}] 31.25 48
gds write vdl_array.gds
# every cell as .mag too (the stage and array reference the cells and devices)
writeall force
puts "ARRAY size: [expr {$NS * $WC + 2 * $WE}] x $HS um"

quit -noprompt
