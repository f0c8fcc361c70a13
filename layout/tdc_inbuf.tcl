# tdc_inbuf.tcl: the drawn input buffer of clivern (xschem/tdc_inbuf.sch).
# Run from build/layout: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
#   ../../layout/tdc_inbuf.tcl   (writes tdc_inbuf.gds and, with writeall, its .mag files in the current folder)
#
# Floorplan: one half (inbuf_half: two inverters and the middle node's landing) drawn once, placed twice about
# a horizontal axis, the stop half mirrored below it; the axis is the array's own (vdda rail, yArb of the stage
# frame in layout/vdl_array.tcl), so s0 and p0 leave on M2 at the heights of the array's s0/p0 pins (yWs, yWp).
#   vss rail, ptap        ---------------------------------------------- top
#   start: NMOS row       M2 (inv 1)  M4 (inv 2)   cmim (dummy) over them, its plate to the vss rail
#   gap: gate links       start (M2) in from the left, sm (M2) across, s0 (M2) out to the right, at +9.6 um
#   start: PMOS row       M1 (inv 1)  M3 (inv 2)
#   vdda rail, ntap       ---------------------------------------------- axis (nwell band across it)
#   stop: PMOS row        M5, M7      the mirror image of the start half
#   gap                   stop in, pm across, p0 out, at -9.6 um
#   stop: NMOS row        M6, M8      cmim C1 over them (pm), its plate to the vss rail
#   vss rail, ptap        ---------------------------------------------- bottom
# The two halves are one drawing: the middle nodes sm and pm take the same M2 path to the same landing stack
# (M2 to an M5 island beside the cap); only on the stop side does TopVia1 and a TopMetal1 strip join the landing
# to the cap's top plate (C1). The start side's cmim is a dummy whose top plate is tied to its bottom plate
# (vss), so both middle nodes see the same plate, landing and neighbours and differ by C1 alone.
drc off
snap internal

# ---------------------------------------------------------------------------------------------- helpers
# (as in layout/vdl_array.tcl)
proc s {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}
proc r {layer x1 y1 x2 y2} {
    box values [s $x1] [s $y1] [s $x2] [s $y2]
    paint $layer
}
proc via {type x y {w 0.29} {h 0.29}} {
    r $type [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}
proc stack {x y lo hi {w 0.4} {h 0.4}} {
    for {set m [expr {$lo + 1}]} {$m < $hi} {incr m} {
        r m$m [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
    }
    for {set m $lo} {$m < $hi} {incr m} {via via$m $x $y}
}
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
# dev INST TYPE X Y PARAMS: the kit's generator draws the device in a cell of its own, placed with its channel
# centre on (X, Y). Records the x of each source/drain column (left to right), the contacted strip's y range
# (s1, s2) and the gate contact's (g1, g2).
proc dev {inst type x y params} {
    global D
    set p [dict merge {guard 0 viasrc 0 viadrn 0 viagate 0 doports 0 conn_gates 0} $params]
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
    getcell $cell child [s $cx] [s $cy] parent [s $x] [s $y]
    identify $inst
    set nf [dict get $p nf]
    set c1 [expr {[lindex $ct 0] + 0.08}]
    set c2 [expr {[lindex $ct 2] - 0.08}]
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} {lappend cols [expr {$x + $c1 + $i * ($c2 - $c1) / $nf - $cx}]}
    set D($inst,cols) $cols
    set D($inst,s1) [expr {$y + [lindex $ct 1] - $cy}]
    set D($inst,s2) [expr {$y + [lindex $ct 3] - $cy}]
    set D($inst,g1) [expr {$y + [lindex $pc 1] - $cy}]
    set D($inst,g2) [expr {$y + [lindex $pc 3] - $cy}]
}
proc col {inst i} {global D; return [lindex $D($inst,cols) $i]}

# ---------------------------------------------------------------------------------------------- inbuf_half
# The start half, y = 0 on the axis (the vdda rail, drawn in the parent). Devices as on the sheet, one finger
# each (ng=1): inverter 1 (P 6/0.3, N 6/0.3) at x1, inverter 2 (P 8/0.2, N 4/0.2) at x2; left columns are the
# sources (rails), right columns the drains (sm, s0). Gate contacts face the gap between the rows.
set W    6.3   ;# cell width
set x1   1.3   ;# inverter 1
set x2   2.9   ;# inverter 2: 0.5 um of M1 between inverter 1's drain strip and its source strip
set yPt  9.0   ;# top of both PMOS diffusions (gate contacts above)
set yNb  10.3  ;# bottom of both NMOS diffusions (gate contacts below); nwell edge between, at yNw
set yNw  9.65
set yS   9.6   ;# the gap's M2 track: in, middle node, out; = yWs - yArb of the array's stage frame
set yV   17.1  ;# vss rail (M1, 0.8 wide)
set yLd  15.0  ;# the middle node's landing (M2 to M5) beside the cap
set xc   4.05  ;# cmim centre (2.5 x 2.5 um; bottom plate 3.7 x 3.7)
set yc   13.75
set xLd  [expr {$x1 + 0.34}]   ;# = inverter 1's drain column

load inbuf_half
dev MP1 sg13_lv_pmos $x1 [expr {$yPt - 3.0}] {w 6 l 0.3 nf 1 topc 1 botc 0}
dev MP2 sg13_lv_pmos $x2 [expr {$yPt - 4.0}] {w 8 l 0.2 nf 1 topc 1 botc 0}
dev MN1 sg13_lv_nmos $x1 [expr {$yNb + 3.0}] {w 6 l 0.3 nf 1 topc 0 botc 1}
dev MN2 sg13_lv_nmos $x2 [expr {$yNb + 2.0}] {w 4 l 0.2 nf 1 topc 0 botc 1}
# rails: sources on metal1 to the vdda rail (axis, y = 0.4 its top edge) and to the vss rail; ptap under vss
foreach m {MP1 MP2} {vw m1 [col $m 0] 0 $D($m,s2) 0.26}
foreach m {MN1 MN2} {vw m1 [col $m 0] $D($m,s1) $yV 0.26}
r m1 0 [expr {$yV - 0.4}] $W [expr {$yV + 0.4}]
r psd 0.25 [expr {$yV - 0.25}] [expr {$W - 0.25}] [expr {$yV + 0.25}]
r psc 0.3 [expr {$yV - 0.1}] [expr {$W - 0.3}] [expr {$yV + 0.1}]
# gate links (metal1) across the gap; each input arrives on M2 at yS to a via1 left of its link, on a metal1
# bar clear of the source strip's end
foreach {p n} {MP1 MN1 MP2 MN2} {
    set x [col $p 0]
    set xm [expr {([col $p 0] + [col $p 1]) / 2}]
    vw m1 $xm $D($p,g1) $D($n,g2) 0.3
    r m1 [expr {$xm - 0.595}] [expr {$yS - 0.145}] $xm [expr {$yS + 0.145}]
    via via1 [expr {$xm - 0.45}] $yS
}
# input: M2 from the cell's left edge
hw m2 $yS 0 [expr {$x1 - 0.3}]
# middle node: inverter 1's drains joined on M2 (its drain column, up to the landing), over to inverter 2's
# input via at yS
via via1 $xLd [expr {$yPt - 0.4}]
via via1 $xLd [expr {$yNb + 0.3}]
vw m2 $xLd [expr {$yPt - 0.545}] [expr {$yLd + 0.2}] 0.29
hw m2 $yS $xLd [expr {$x2 - 0.45}]
# landing: M2 up to an M5 island (the stop side's TopVia1 sits on it, in the parent)
stack $xLd $yLd 2 5
r m5 [expr {$xLd - 0.31}] [expr {$yLd - 0.31}] [expr {$xLd + 0.31}] [expr {$yLd + 0.31}]
# output: inverter 2's drains joined on M2, out at yS to the right edge
set xo [col MP2 1]
via via1 $xo [expr {$yPt - 0.4}]
via via1 $xo [expr {$yNb + 0.3}]
vw m2 $xo [expr {$yPt - 0.545}] [expr {$yNb + 0.445}] 0.29
hw m2 $yS $xo $W
# cmim over the NMOS row; its bottom plate (M5) reaches up over the vss rail, stacked to it twice
set cap [magic::gencell_makecell sg13g2::cap_cmim w 2.5 l 2.5]
box values 0 0 0 0
getcell $cap child 0 0 parent $xc $yc
identify XC
r m5 [expr {$xc - 1.85}] [expr {$yc - 1.85}] [expr {$xc + 1.85}] [expr {$yV + 0.4}]
foreach x {3.0 5.0} {stack $x $yV 1 5}

# ---------------------------------------------------------------------------------------------- tdc_inbuf
load tdc_inbuf
box values 0 0 0 0
getcell inbuf_half child 0 0 parent 0 0
identify xstart
box values 0 0 0 0
getcell inbuf_half v child 0 0 parent 0 0
identify xstop
# axis: vdda rail with its ntap, nwell band over both PMOS rows
r m1 0 -0.4 $W 0.4
r nsd 0.25 -0.25 [expr {$W - 0.25}] 0.25
r nsc 0.3 -0.1 [expr {$W - 0.3}] 0.1
r nwell 0 [expr {-$yNw}] $W $yNw
# stop side: TopVia1 on the landing and a TopMetal1 strip (1.64 wide) to C1's top plate: pm gets C1
via via5 $xLd [expr {-$yLd}] 0.62 0.62
r m6 [expr {$xLd - 0.82}] [expr {-$yLd - 0.82}] [expr {$xc + 0.82}] [expr {-$yLd + 0.82}]
# start side: the dummy's top plate tied to its own bottom plate (vss) by a TopMetal1 strip and a TopVia1 on
# the plate beyond the capacitor; sm's landing stays at M5
r m6 [expr {$xc - 0.82}] [expr {$yc - 0.85}] [expr {$xc + 0.82}] [expr {$yV + 0.4}]
via via5 $xc [expr {$yV - 0.25}] 0.62 0.62
# the two vss rails joined on M3 at the left edge (over the inputs' M2 and the vdda rail)
vw m3 0.35 [expr {-$yV - 0.2}] [expr {$yV + 0.2}] 0.5
foreach y [list $yV [expr {-$yV}]] {stack 0.35 $y 1 3}
# ports (architecture: start stop s0 p0 vdda vss)
pin start m2 0.1 $yS 1
pin stop  m2 0.1 [expr {-$yS}] 2
pin s0    m2 [expr {$W - 0.1}] $yS 3
pin p0    m2 [expr {$W - 0.1}] [expr {-$yS}] 4
pin vdda  m1 [expr {$W / 2}] 0 5
pin vss   m1 [expr {$W / 2}] $yV 6
gds write tdc_inbuf.gds
writeall force
puts "INBUF size: $W x [expr {2 * $yV + 0.8}] um, axis at y = 0"
quit -noprompt
