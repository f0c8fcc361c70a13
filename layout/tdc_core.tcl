# tdc_core.tcl: the drawn analog macro of clivern (spice/tdc_core.spice): input buffer, bias and stage array.
# Run from build/layout after layout/vdl_array.tcl, layout/tdc_inbuf.tcl and layout/tdc_bias.tcl have written
# their .mag files there: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
#   ../../layout/tdc_core.tcl   (writes tdc_core.gds and tdc_core.mag in the current folder)
#
# Floorplan, in the array's own frame (its stage 1 starts at x = WC, its axis is the stage's yArb):
#   [ tdc_bias ] channel A [ tdc_inbuf ] channel B [ head end block | head dummy | stage 1 ... stage 40 | ... ]
# tdc_inbuf sits on the array's axis, so its s0/p0 leave at the heights of the array's s0/p0 pins; tdc_bias
# stands to the left, as low as its bias-line pins (right edge) can come: just over the buffer's tracks, so the
# lines are short; its iref and trim pins (bottom edge) are then on the core's bottom edge. Channel A carries the four bias lines from the bias up to a
# track over the buffer (start lines) or down to one under it (stop lines), and start and stop out to the
# core's edge; channel B carries the bias lines down (up) to their heights on M4 at the array's head, the
# vdda and vss straps that join the buffer's and the array's rails, and s0/p0 to stage 1.
# Layers: M1 rails, M2 s0/p0 and the buffer's inputs, M3 the vertical columns and straps, M4 the bias lines,
# the bias's supplies and the s0/p0 tracks over the end block and the head dummy; TopMetal2 the array's own
# supply straps (when it has them), carried into channel B.
drc off
snap internal

# ---------------------------------------------------------------------------------------------- helpers
# (as in layout/vdl_array.tcl)
proc s {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}
proc r {layer x1 y1 x2 y2} {
    box values [s [expr {min($x1, $x2)}]] [s [expr {min($y1, $y2)}]] [s [expr {max($x1, $x2)}]] [s [expr {max($y1, $y2)}]]
    paint $layer
}
proc via {type x y {w 0.29} {h 0.29}} {
    r $type [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}
# via stack from metal lo to hi at (x, y); N vias side by side in x at each level (0.5 um pitch)
proc stack {x y lo hi {w 0.4} {h 0.4} {n 1}} {
    set ww [expr {$w + ($n - 1) * 0.5}]
    for {set m [expr {$lo + 1}]} {$m < $hi} {incr m} {
        r m$m [expr {$x - $ww / 2}] [expr {$y - $h / 2}] [expr {$x + $ww / 2}] [expr {$y + $h / 2}]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        for {set i 0} {$i < $n} {incr i} {via via$m [expr {$x + ($i - ($n - 1) / 2.0) * 0.5}] $y}
    }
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
# The port labels of a written cell, read from its .mag file: name -> list of {metal x y} (label centres, um;
# a unit is 0.01 um times the file's magscale ratio); a port may have a label at each of its places
proc ports {cell} {
    set f [open $cell.mag]
    set P {}
    set k 0.01
    foreach line [split [read $f] \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line - a b]} {set k [expr {0.01 * $a / $b}]}
        # rlabel LAYER X1 Y1 X2 Y2 POS NAME, or flabel LAYER [s] X1 Y1 X2 Y2 POS FONT ... NAME
        if {[regexp {^[rf]label (metal\d) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line - lay x1 y1 x2 y2 name]} {
            dict lappend P $name [list [string index $lay end] [expr {($x1 + $x2) * $k / 2}] [expr {($y1 + $y2) * $k / 2}]]
        }
    }
    close $f
    return $P
}
# the rectangles (um) of LAYER drawn in CELL itself, from its .mag file
proc rects {cell layer} {
    set f [open $cell.mag]
    set R {}
    set k 0.01
    set in 0
    foreach line [split [read $f] \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line - a b]} {set k [expr {0.01 * $a / $b}]}
        if {[regexp {^<< (\S+) >>$} $line - sec]} {set in [expr {$sec eq $layer}]; continue}
        if {$in && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line - x1 y1 x2 y2]} {
            lappend R [list [expr {$x1 * $k}] [expr {$y1 * $k}] [expr {$x2 * $k}] [expr {$y2 * $k}]]
        }
    }
    close $f
    return $R
}
# place CELL with its origin at (X, Y); returns its bounding box in the parent
proc place {cell inst x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [s $x] [s $y]
    identify $inst
    set bb [select bbox]
    select clear
    return $bb
}

# ---------------------------------------------------------------------------------------------- the parts
set PA [ports vdl_array]
set PI [ports tdc_inbuf]
# tdc_bias: layout/tdc_bias.tcl's drawing once it is written here; until then a placeholder of 120 x 120 um
# (its outline on the comment layer) with the drawn bias's pin edges: iref and trim at the bottom, the four
# bias lines at the right, vdda at the top, vss at the left (M4 pads)
if {![file exists tdc_bias.mag]} {
    load tdc_bias
    r comment 0 0 120 120
    proc ppin {n x y i} {r m4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]; pin $n m4 $x $y $i}
    set i 1
    foreach n {iref trim_s[3] trim_s[2] trim_s[1] trim_s[0] trim_p[3] trim_p[2] trim_p[1] trim_p[0]} {
        ppin $n [expr {10 + 2 * $i}] 0.5 $i
        incr i
    }
    foreach {n y} {vbn_s 109 vbp_s 106 vbn_p 103 vbp_p 100} {ppin $n 119.5 $y $i; incr i}
    ppin vdda 5 119.5 $i
    ppin vss 0.5 60 [incr i]
    save tdc_bias
}
set PB [ports tdc_bias]
load tdc_bias
select top cell
lassign [select bbox] bx1 by1 bx2 by2
select clear
proc at {P name} {return [lrange [lindex [dict get $P $name] 0] 1 2]}

load tdc_core
set bbA [place vdl_array xarray 0 0]
lassign $bbA xE yA1 xT yA2                      ;# the array's head edge (its end block), tail edge, height
lassign [at $PA s0] xS0 yWs
lassign [at $PA p0] - yWp
set yAx [expr {($yWs + $yWp) / 2}]              ;# the array's axis (vdda rail)
# tdc_inbuf: its frame has its axis at y = 0 and s0/p0 at +-yS on its right edge
lassign [at $PI s0] xIs yIs
set WI [expr {$xIs + 0.1}]
if {abs($yIs - ($yWs - $yAx)) > 0.001} {error "tdc_inbuf's s0 is not at the array's s0 height"}
set xB  [expr {$xE - 11.6}]                     ;# channel B: from the buffer's right edge to the array
set xI  [expr {$xB - $WI}]
set bbI [place tdc_inbuf xinbuf $xI $yAx]
set yI1 [lindex $bbI 1]
set yI2 [lindex $bbI 3]
# channel B columns (x), from the array out: the four bias lines, vss strap, vdda strap, s0/p0
set xCol(vbn_s) [expr {$xE - 1.0}]
set xCol(vbp_s) [expr {$xE - 2.2}]
set xCol(vbn_p) [expr {$xE - 3.4}]
set xCol(vbp_p) [expr {$xE - 4.6}]
set xVss [expr {$xE - 6.6}]
set xVdd [expr {$xE - 9.0}]
set xSp  [expr {$xE - 10.8}]
set wS   1.6                                     ;# strap width (M3)
# channel A columns, from the buffer out: start/stop, then the four bias lines; the bias beyond them
set xStA [expr {$xI - 1.0}]
set i 0
foreach n {vbp_p vbn_p vbp_s vbn_s} {set xColA($n) [expr {$xI - 2.2 - 1.2 * $i}]; incr i}
set xBias2 [expr {$xI - 7.0}]
set yLow 1e9
foreach n {vbn_s vbp_s vbn_p vbp_p} {set yLow [expr {min($yLow, [lindex [at $PB $n] 1])}]}
set oBx [expr {$xBias2 - $bx2}]
set oBy [expr {$yI2 + 6.0 - $yLow}]             ;# its lowest bias-line pin 3 um over the start lines' top track
                                                 ;# (yTrk below: yI2 + 3.0)
set bbB [place tdc_bias xbias $oBx $oBy]
lassign $bbB xB1 yB1 xB2 yB2
proc bpin {name} {
    global PB oBx oBy
    lassign [lindex [dict get $PB $name] 0] m x y
    return [list $m [expr {$x + $oBx}] [expr {$y + $oBy}]]
}
# the core's outline: its top and bottom edges
set yTop [expr {max($yA2, $yB2 + 4.0)}]          ;# over the bias: its supplies' tracks
set yBot [expr {min($yA1, $yB1)}]

# ---------------------------------------------------------------------------------------------- s0, p0
# from the buffer's right edge on M2 to the s0/p0 column, down (up) 0.8 um on M3 to an M4 track that runs over
# the end block and the head dummy (clear of their rail stacks) to stage 1's input wire (M3), where it drops
# on it; the two tracks are mirror images about the axis.
set xDrop [expr {$xS0 + 3.6}]                   ;# on stage 1's s_in/p_in M3, clear of its vdda strap
foreach {y dir} [list $yWs -1 $yWp 1] {
    set yt [expr {$y + $dir * 0.8}]
    hw m2 $y $xB [expr {$xSp + 0.145}]
    via via2 $xSp $y
    vw m3 $xSp [expr {min($y, $yt) - 0.145}] [expr {max($y, $yt) + 0.145}] 0.29
    via via3 $xSp $yt
    hw m4 $yt [expr {$xSp - 0.145}] [expr {$xDrop + 0.15}] 0.3
    vw m4 $xDrop [expr {min($y, $yt) - 0.145}] [expr {max($y, $yt) + 0.145}] 0.3
    via via3 $xDrop $y
}

# ---------------------------------------------------------------------------------------------- supplies
# the array's head rails (M1 at its end block's edge) carried into channel B: vdda to the vdda strap (the axis
# rail on to the buffer's, at the same height), vss to the vss strap; the buffer's two vss rails out to the vss
# strap. Both straps (M3) run up to the core's top edge (the bias's supplies join them there).
lassign [at $PI vss] - yIv
set yVssI [list [expr {$yAx - $yIv}] [expr {$yAx + $yIv}]]
foreach y [list 0.4 $yAx [expr {$yA2 - 0.4}]] {
    r m1 [expr {$xVdd - $wS / 2}] [expr {$y - 0.4}] $xE [expr {$y + 0.4}]
    stack $xVdd $y 1 3 1.0 0.6 3
}
r m1 $xB [expr {$yAx - 0.4}] [expr {$xVdd - $wS / 2}] [expr {$yAx + 0.4}]
foreach y [list $yWp $yWs] {
    r m1 [expr {$xVss - $wS / 2}] [expr {$y - 0.4}] $xE [expr {$y + 0.4}]
    stack $xVss $y 1 3 1.0 0.6 3
}
foreach y $yVssI {
    r m1 $xB [expr {$y - 0.4}] [expr {$xVss + $wS / 2}] [expr {$y + 0.4}]
    stack $xVss $y 1 3 1.0 0.6 3
}
vw m3 $xVdd 0.1 $yTop $wS
vw m3 $xVss [expr {[lindex $yVssI 0] - 0.3}] $yTop $wS

# The array's own supply straps on the upper metals (when it has them: pins of vdda and vss on metal 5 or
# above): each strap that carries a pin is carried on from its head end into channel B over its net's strap
# there and stacked down to it (M3), clear of the bias lines' tracks; the core's vdda and vss are labelled where
# the array's are, on the straps.
set upper {}
foreach {n xs ys} [list vdda $xVdd [expr {$yA2 - 1.5}] vss $xVss [expr {$yAx + 4.5}]] {
    foreach e [dict get $PA $n] {
        lassign $e m x y
        if {$m < 5} continue
        lappend upper [list $n $m $x $y]
        foreach rc [rects vdl_array metal$m] {
            lassign $rc x1 y1 x2 y2
            if {$x < $x1 || $x > $x2 || $y < $y1 || $y > $y2} continue
            r m$m [expr {$xs - $wS / 2}] $y1 [expr {$x1 + 0.5}] $y2
            if {$ys < $y1 + 1.2 || $ys > $y2 - 1.2} {error "no room for the $n stack on its strap"}
            # via3/via4 as contact areas (Magic cuts the arrays); TopVia1 and TopVia2 in a TopMetal1 pad of 3 um
            foreach v {3 4} {if {$v < $m} {via via$v $xs $ys $wS 2.0}}
            if {$m >= 6} {
                via via5 $xs $ys 1.0 1.0
                r m6 [expr {$xs - 1.5}] [expr {$ys - 1.5}] [expr {$xs + 1.5}] [expr {$ys + 1.5}]
            }
            if {$m >= 7} {via via6 $xs $ys 1.6 1.6}
        }
    }
}

# ---------------------------------------------------------------------------------------------- bias lines
# each line: from the bias's pin (M4) to its channel A column, on M3 to its track over (start lines) or under
# (stop lines) the buffer, on M4 across to its channel B column, on M3 to its height at the array's head, and
# on M4 over the end block to the head's M4 stub (the array's pin)
set yTrk(vbn_s) [expr {$yI2 + 1.5}]
set yTrk(vbp_s) [expr {$yI2 + 3.0}]
set yTrk(vbn_p) [expr {$yI1 - 1.5}]
set yTrk(vbp_p) [expr {$yI1 - 3.0}]
foreach n {vbn_s vbp_s vbn_p vbp_p} {
    lassign [bpin $n] m xp yp
    lassign [at $PA $n] xa ya
    set xa1 $xColA($n)
    set xb1 $xCol($n)
    if {$m != 4} {stack $xp $yp $m 4}
    hw m4 $yp $xp [expr {$xa1 + 0.2}] 0.4
    stack $xa1 $yp 3 4
    vw m3 $xa1 [expr {min($yp, $yTrk($n)) - 0.2}] [expr {max($yp, $yTrk($n)) + 0.2}] 0.4
    stack $xa1 $yTrk($n) 3 4
    hw m4 $yTrk($n) [expr {$xa1 - 0.2}] [expr {$xb1 + 0.2}] 0.4
    stack $xb1 $yTrk($n) 3 4
    vw m3 $xb1 [expr {min($ya, $yTrk($n)) - 0.2}] [expr {max($ya, $yTrk($n)) + 0.2}] 0.4
    stack $xb1 $ya 3 4
    hw m4 $ya [expr {$xb1 - 0.2}] [expr {$xa + 0.1}] 0.4
}

# ---------------------------------------------------------------------------------------------- bias supplies
# the bias's vdda and vss pins (M4, on its top or left edge) out to a track over the bias (M4, 1 um), and along
# it to their straps in channel B
foreach {n xs yt} [list vdda $xVdd [expr {$yB2 + 1.2}] vss $xVss [expr {$yB2 + 2.8}]] {
    lassign [bpin $n] m xp yp
    if {$m != 4} {stack $xp $yp $m 4}
    if {abs($yp - $yB2) < 1.0} {
        vw m4 $xp $yp [expr {$yt + 0.5}] 1.0
    } elseif {abs($xp - $xB1) < 1.0} {
        set xo [expr {$xB1 - 1.5}]
        hw m4 $yp $xo $xp 1.0
        stack $xo $yp 3 4 1.0 1.0
        vw m3 $xo $yp $yt 1.0
        stack $xo $yt 3 4 1.0 1.0
        set xp $xo
    } else {
        error "tdc_bias's $n pin is on neither its top nor its left edge"
    }
    hw m4 $yt [expr {$xp - 0.5}] [expr {$xs + $wS / 2}] 1.0
    stack $xs $yt 3 4 1.0 0.6 3
}

# ---------------------------------------------------------------------------------------------- ports
# start and stop from the buffer's inputs (M2) to the start/stop column, then on M3 to the top (start) and the
# bottom (stop) edge; iref and trim where the bias has them; q at the array's q pins
set i 1
foreach {n yedge} [list start $yTop stop $yBot] {
    lassign [at $PI $n] - yl
    set y [expr {$yl + $yAx}]
    hw m2 $y [expr {$xStA - 0.145}] $xI
    via via2 $xStA $y
    vw m3 $xStA $y $yedge 0.4
    pin $n m3 $xStA [expr {$yedge + ($yedge > $y ? -0.1 : 0.1)}] $i
    incr i
}
foreach n {iref trim_s[3] trim_s[2] trim_s[1] trim_s[0] trim_p[3] trim_p[2] trim_p[1] trim_p[0]} {
    lassign [bpin $n] m x y
    pin $n m$m $x $y $i
    incr i
}
for {set k 40} {$k >= 1} {incr k -1} {
    lassign [lindex [dict get $PA q$k] 0] m x y
    pin q$k m$m $x $y $i
    incr i
}
# vdda and vss on the array's supply straps (TopMetal2), where the array has its pins, so that the array draws
# from the straps and not through channel B's M3 straps (8.7 and 10.3 ohm from their top ends to the stages,
# which put 2.4 LSB of bow into the tap times at tt: docs/failures.md F35); channel B's straps feed the buffer
# and the bias from the head's stacks. With no upper-metal pins on the array, the M3 straps' tops.
if {[llength $upper] == 0} {
    set upper [list [list vdda 3 $xVdd [expr {$yTop - 0.1}]] [list vss 3 $xVss [expr {$yTop - 0.1}]]]
}
foreach e $upper {
    lassign $e n m x y
    pin $n m$m $x $y [expr {$n eq "vdda" ? $i : $i + 1}]
}

gds write tdc_core.gds
save tdc_core
puts "CORE size: [expr {$xT - min($xB1 - 2.0, $xB1)}] x [expr {$yTop - $yBot}] um"
quit -noprompt
